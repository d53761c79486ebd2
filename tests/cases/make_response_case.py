"""Generator of response_inv_1_typ_1p20V_25C.json, the nominal case of tests/test_response.py.

It keeps, from one record of `mutad response` and the samples record that fed it, what the three
models and the nominal gate need: per edge the chain point's nominal delay, k, the delays at plus and
minus the step, the new curve points and ngspice's delays on the sampled and tail vectors, with the
vectors themselves.

    python tests/cases/make_response_case.py RESPONSE.json SAMPLES.json STATE "MADE BY" OUT.json
"""

import json
import sys


def main(response_path, samples_path, state, made_by, out):
    record = json.load(open(response_path))
    samples = json.load(open(samples_path))
    found = samples["temps"][f"{record['temp']:g}"]
    names = [transistor["name"] for transistor in found["transistors"]]
    vectors = [[row[names.index(name)] for name in record["devices"]] for row in found["vectors"]]
    entry = record["states"][state]
    case = {"generated_by": f"tests/cases/make_response_case.py from {made_by}", "cell": record["cell"],
            "state": state, "corner": record["corner"], "step": record["step"], "devices": record["devices"],
            "sampled_vectors": vectors, "tail_shifts": record["tail_shifts"], "edges": {}}
    for edge, figures in entry["edges"].items():
        curves = {}
        for name, curve in figures["curves"].items():
            curves[name] = {f"{shift:.3f}": delay for shift, delay in zip(curve["shifts"], curve["delays"])}
        case["edges"][edge] = {"nominal": figures["nominal"], "k": figures["k"], "curves": curves,
                               "sampled": figures["sampled"]["delays"], "tail": figures["tail"]["delays"]}
    with open(out, "w") as handle:
        json.dump(case, handle, indent=1)
        handle.write("\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
