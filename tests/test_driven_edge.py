import dataclasses
import json
import re

import pytest

from mutad import bench, characterise, grids, tables
from mutad.ngspice import run_deck

FF = 1e-15
SLEW = 0.6408e-9
LOAD = 64.8 * FF

# The bench against the pre-driver deck, as a share of the bound. Measured: the delays read 445.5
# and 468.4 ps on the bench against 442.4 and 465.9 ps behind the pre-driver (0.14 and 0.11 of the
# bound), and the transitions 322.9 and 371.7 ps against 320.5 and 369.2 ps. With the rise and fall
# shapes swapped the bench reads 435.4 and 479.7 ps, 0.32 and 0.59 of the bound away, and the
# transitions 307.2 and 389.4 ps.
SHARE = 0.2

PREDRIVER_DECK = """* sg13g2_inv_1 behind a pre-driver inv_1 loaded as the driver waveform's row
.lib cornerMOSlv.lib {section}
.include {spice}
.temp {temp}
.option reltol={reltol}
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VIN IN 0 PWL(0 0 1 0)
Xdriver A IN VDD VSS sg13g2_inv_1
Cdriver A 0 1f
Xdut Y A VDD VSS sg13g2_inv_1
Cload Y 0 {load:.6e}
.control
set num_threads=1
{runs}
quit
.endc
.end
"""


def crossings(name, rising, low, high):
    """The 20% to 80% time of node name, in the direction of its edge."""
    direction, start, end = ("rise", low, high) if rising else ("fall", high, low)
    return f"trig v({name}) val={start:.6g} {direction}=1 targ v({name}) val={end:.6g} {direction}=1"


def predriver_run(tag, wave, driver_load, stop, dut_rising, vdd, limits):
    low, middle, high = (limits[key] * vdd for key in ("slew_lower", "input", "slew_upper"))
    dut, output = ("rise", "fall") if dut_rising else ("fall", "rise")
    return "\n".join([
        f"alter @VIN[pwl] = [ {wave} ]",
        f"alter Cdriver = {driver_load:.6e}",
        f"tran 0.5p {stop:.6e} 0 0.5p",
        f"meas tran delay{tag} trig v(a) val={middle:.6g} {dut}=1 targ v(y) val={middle:.6g} {output}=1",
        f"meas tran driver{tag} {crossings('a', dut_rising, low, high)}",
        f"meas tran output{tag} {crossings('y', not dut_rising, low, high)}",
        f"print delay{tag} driver{tag} output{tag}",
        "destroy all",
    ])


def test_bench_edge_against_a_real_driver(kit, nominal, header, limits, drive, cases, run_dir):
    cell, _ = characterise.truth_table(kit, nominal, "sg13g2_inv_1", run_dir)
    state = cell.states[0]
    estimates = grids.read_grid(grids.grid_file(nominal.name), cell.name, [state.key], header)[state.key].estimates
    slew = next(row.slew for row in drive.rise if abs(row.slew / SLEW - 1) < 1e-9)

    # The bench, and the same point with the two edges' shapes swapped
    swapped = dataclasses.replace(drive, rise=drive.fall, fall=drive.rise)
    points = [bench.make_point(state, slew, LOAD, nominal, header.slew_band, estimates, drive=record)
              for record in (drive, swapped)]
    (ours, mirrored), _ = characterise.simulate_points(kit, nominal, cell, points, run_dir, "bench", limits)
    assert ours is not None and mirrored is not None

    # Loads that made the two rows at this slew
    made = json.loads((cases / f"driver_{nominal.name}.json").read_text())["made"]["rows"]
    loads = {row["edge"]: row["load"] for row in made if abs(row["slew"] / slew - 1) < 1e-9}
    assert set(loads) == {"rise", "fall"}

    # The DUT's rising input is the rise row: the pre-driver takes the fall edge and the rise row's
    # load, less the DUT's own input capacitance from the bench's pin charge
    point = points[0]
    runs = []
    for tag, dut_rising, pin in (("r", True, ours.rise_capacitance), ("f", False, ours.fall_capacitance)):
        edge = 1 if dut_rising else 0
        driver_load = loads["rise" if dut_rising else "fall"] - pin
        runs.append(predriver_run(tag, point.wave(edge), driver_load, 2 * point.tsim(edge), dut_rising, nominal.vdd,
                                  limits))
    deck = run_dir / "predriver.sp"
    deck.write_text(PREDRIVER_DECK.format(section=nominal.model_section, spice=kit.cell_spice.name, temp=nominal.temp,
                                          reltol=bench.RELTOL, vdd=nominal.vdd, load=LOAD, runs="\n".join(runs)))
    log = run_deck(kit, deck).log.read_text()
    wanted = {f"{kind}{tag}" for kind in ("delay", "driver", "output") for tag in "rf"}
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M)
             if name in wanted}
    assert set(found) == wanted

    # The pre-driver still makes the row's slew with the DUT in place of part of its load
    for tag in "rf":
        assert found[f"driver{tag}"] / limits["derate"] == pytest.approx(slew, rel=0.005, abs=0)

    figures = [("fall_delay", found["delayr"]), ("fall_slew", found["outputr"] / limits["derate"]),
               ("rise_delay", found["delayf"]), ("rise_slew", found["outputf"] / limits["derate"])]
    for field, second in figures:
        assert tables.bound_ratio(getattr(ours, field), second) <= SHARE, (field, getattr(ours, field), second)
        assert tables.bound_ratio(getattr(mirrored, field), second) > SHARE, (field, getattr(mirrored, field), second)
