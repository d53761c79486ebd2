/* Test input for the mapping tests: cell names, pins, areas and functions as in the ihp-sg13g2 library; every capacitance and table number is a placeholder and no timing figure here is used anywhere. */
library (mapping_cells) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 2.5074;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_fanout_load : 1;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0.006;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25.0;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    voltage : 1.2;
    temperature : 25.0;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 2.5074");
    index_2 ("0.001, 0.039, 0.3");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.004;
      rise_capacitance : 0.004;
      fall_capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01466, 0.1211, 0.8519", \
            "0.04574, 0.1521, 0.8829", \
            "0.2635, 0.3699, 1.101" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01339, 0.08559, 0.5815", \
            "0.03825, 0.1105, 0.6064", \
            "0.2125, 0.2847, 0.7806" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01422, 0.2232, 1.659", \
            "0.07638, 0.2854, 1.721", \
            "0.512, 0.721, 2.156" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01139, 0.1482, 1.088", \
            "0.05801, 0.1948, 1.134", \
            "0.3847, 0.5215, 1.461" \
          );
        }
      }
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.004;
      rise_capacitance : 0.004;
      fall_capacitance : 0.004;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.004;
      rise_capacitance : 0.004;
      fall_capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(A&B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01466, 0.1211, 0.8519", \
            "0.04574, 0.1521, 0.8829", \
            "0.2635, 0.3699, 1.101" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01339, 0.08559, 0.5815", \
            "0.03825, 0.1105, 0.6064", \
            "0.2125, 0.2847, 0.7806" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01422, 0.2232, 1.659", \
            "0.07638, 0.2854, 1.721", \
            "0.512, 0.721, 2.156" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01139, 0.1482, 1.088", \
            "0.05801, 0.1948, 1.134", \
            "0.3847, 0.5215, 1.461" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01466, 0.1211, 0.8519", \
            "0.04574, 0.1521, 0.8829", \
            "0.2635, 0.3699, 1.101" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01339, 0.08559, 0.5815", \
            "0.03825, 0.1105, 0.6064", \
            "0.2125, 0.2847, 0.7806" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01422, 0.2232, 1.659", \
            "0.07638, 0.2854, 1.721", \
            "0.512, 0.721, 2.156" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01139, 0.1482, 1.088", \
            "0.05801, 0.1948, 1.134", \
            "0.3847, 0.5215, 1.461" \
          );
        }
      }
    }
  }
  cell (sg13g2_nor3_1) {
    area : 9.072;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.004;
      rise_capacitance : 0.004;
      fall_capacitance : 0.004;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.004;
      rise_capacitance : 0.004;
      fall_capacitance : 0.004;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.004;
      rise_capacitance : 0.004;
      fall_capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(A|B|C)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01466, 0.1211, 0.8519", \
            "0.04574, 0.1521, 0.8829", \
            "0.2635, 0.3699, 1.101" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01339, 0.08559, 0.5815", \
            "0.03825, 0.1105, 0.6064", \
            "0.2125, 0.2847, 0.7806" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01422, 0.2232, 1.659", \
            "0.07638, 0.2854, 1.721", \
            "0.512, 0.721, 2.156" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01139, 0.1482, 1.088", \
            "0.05801, 0.1948, 1.134", \
            "0.3847, 0.5215, 1.461" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01466, 0.1211, 0.8519", \
            "0.04574, 0.1521, 0.8829", \
            "0.2635, 0.3699, 1.101" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01339, 0.08559, 0.5815", \
            "0.03825, 0.1105, 0.6064", \
            "0.2125, 0.2847, 0.7806" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01422, 0.2232, 1.659", \
            "0.07638, 0.2854, 1.721", \
            "0.512, 0.721, 2.156" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01139, 0.1482, 1.088", \
            "0.05801, 0.1948, 1.134", \
            "0.3847, 0.5215, 1.461" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01466, 0.1211, 0.8519", \
            "0.04574, 0.1521, 0.8829", \
            "0.2635, 0.3699, 1.101" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01339, 0.08559, 0.5815", \
            "0.03825, 0.1105, 0.6064", \
            "0.2125, 0.2847, 0.7806" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01422, 0.2232, 1.659", \
            "0.07638, 0.2854, 1.721", \
            "0.512, 0.721, 2.156" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01139, 0.1482, 1.088", \
            "0.05801, 0.1948, 1.134", \
            "0.3847, 0.5215, 1.461" \
          );
        }
      }
    }
  }
  cell (sg13g2_o21ai_1) {
    area : 9.072;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.004;
      rise_capacitance : 0.004;
      fall_capacitance : 0.004;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.004;
      rise_capacitance : 0.004;
      fall_capacitance : 0.004;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.004;
      rise_capacitance : 0.004;
      fall_capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!((A1|A2)&B1)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01466, 0.1211, 0.8519", \
            "0.04574, 0.1521, 0.8829", \
            "0.2635, 0.3699, 1.101" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01339, 0.08559, 0.5815", \
            "0.03825, 0.1105, 0.6064", \
            "0.2125, 0.2847, 0.7806" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01422, 0.2232, 1.659", \
            "0.07638, 0.2854, 1.721", \
            "0.512, 0.721, 2.156" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01139, 0.1482, 1.088", \
            "0.05801, 0.1948, 1.134", \
            "0.3847, 0.5215, 1.461" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01466, 0.1211, 0.8519", \
            "0.04574, 0.1521, 0.8829", \
            "0.2635, 0.3699, 1.101" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01339, 0.08559, 0.5815", \
            "0.03825, 0.1105, 0.6064", \
            "0.2125, 0.2847, 0.7806" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01422, 0.2232, 1.659", \
            "0.07638, 0.2854, 1.721", \
            "0.512, 0.721, 2.156" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01139, 0.1482, 1.088", \
            "0.05801, 0.1948, 1.134", \
            "0.3847, 0.5215, 1.461" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01466, 0.1211, 0.8519", \
            "0.04574, 0.1521, 0.8829", \
            "0.2635, 0.3699, 1.101" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01339, 0.08559, 0.5815", \
            "0.03825, 0.1105, 0.6064", \
            "0.2125, 0.2847, 0.7806" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01422, 0.2232, 1.659", \
            "0.07638, 0.2854, 1.721", \
            "0.512, 0.721, 2.156" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.01139, 0.1482, 1.088", \
            "0.05801, 0.1948, 1.134", \
            "0.3847, 0.5215, 1.461" \
          );
        }
      }
    }
  }
}
