/* ---------------------------------------------------------------------------
 * tests/cases/views_typ.lib  --  Liberty input of the view writer tests
 * ------------------------------------------------------------------------- */
library (views_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_voltage : 3.3;
  nom_temperature : 25.0;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0.0);

  lu_table_template (delay_3x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 2.0");
    index_2 ("0.001, 0.005, 0.01, 0.04, 0.08");
  }

  cell (hdr_inv_1) {
    area : 11.2896;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          values ("0.105, 0.139, 0.174, 0.209, 0.244", \
                 "0.123, 0.164, 0.205, 0.246, 0.287", \
                 "0.141, 0.189, 0.236, 0.283, 0.330");
        }
        rise_transition (delay_3x5) {
          values ("0.159, 0.211, 0.264, 0.317, 0.370", \
                 "0.187, 0.249, 0.311, 0.373, 0.435", \
                 "0.215, 0.286, 0.358, 0.429, 0.501");
        }
        cell_fall (delay_3x5) {
          values ("0.083, 0.111, 0.139, 0.166, 0.194", \
                 "0.098, 0.130, 0.163, 0.196, 0.228", \
                 "0.112, 0.150, 0.187, 0.225, 0.262");
        }
        fall_transition (delay_3x5) {
          values ("0.126, 0.168, 0.210, 0.252, 0.294", \
                 "0.148, 0.198, 0.247, 0.296, 0.346", \
                 "0.170, 0.227, 0.284, 0.341, 0.398");
        }
      }
    }
  }

  cell (hdr_cdr_1) {
    area : 22.5792;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    statetable ("A_T B_T A_F B_F", "IQ") {
      table : "H H L L : - : H, \
               L L H H : - : L, \
               L - L - : - : N, \
               L - - L : - : N, \
               - L L - : - : N, \
               - L - L : - : N";
    }
    pin (IQ) { direction : internal; internal_node : IQ; }
    pin (A_T) { direction : input; capacitance : 0.0018; }
    pin (A_F) { direction : input; capacitance : 0.0018; }
    pin (B_T) { direction : input; capacitance : 0.0018; }
    pin (B_F) { direction : input; capacitance : 0.0018; }
    pin (Q_T) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "A_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B_T & !B_F & !A_F & !IQ";
        cell_rise (delay_3x5) {
          values ("0.210, 0.280, 0.350, 0.420, 0.490", \
                 "0.247, 0.330, 0.412, 0.494, 0.577", \
                 "0.284, 0.379, 0.474, 0.569, 0.663");
        }
        rise_transition (delay_3x5) {
          values ("0.180, 0.239, 0.299, 0.359, 0.419", \
                 "0.211, 0.282, 0.352, 0.422, 0.493", \
                 "0.243, 0.324, 0.405, 0.486, 0.567");
        }
      }
      timing () {
        related_pin : "B_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A_T & !A_F & !B_F & !IQ";
        cell_rise (delay_3x5) {
          values ("0.203, 0.271, 0.338, 0.406, 0.474", \
                 "0.239, 0.318, 0.398, 0.478, 0.557", \
                 "0.275, 0.366, 0.458, 0.549, 0.641");
        }
        rise_transition (delay_3x5) {
          values ("0.178, 0.237, 0.297, 0.356, 0.415", \
                 "0.209, 0.279, 0.349, 0.419, 0.489", \
                 "0.241, 0.321, 0.401, 0.482, 0.562");
        }
      }
      timing () {
        related_pin : "A_F";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B_F & !B_T & !A_T & IQ";
        cell_fall (delay_3x5) {
          values ("0.266, 0.354, 0.443, 0.531, 0.620", \
                 "0.313, 0.417, 0.521, 0.625, 0.729", \
                 "0.359, 0.479, 0.599, 0.719, 0.839");
        }
        fall_transition (delay_3x5) {
          values ("0.147, 0.196, 0.245, 0.294, 0.343", \
                 "0.173, 0.230, 0.288, 0.346, 0.403", \
                 "0.199, 0.265, 0.331, 0.397, 0.464");
        }
      }
      timing () {
        related_pin : "B_F";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A_F & !A_T & !B_T & IQ";
        cell_fall (delay_3x5) {
          values ("0.259, 0.345, 0.431, 0.517, 0.603", \
                 "0.304, 0.406, 0.507, 0.608, 0.710", \
                 "0.350, 0.466, 0.583, 0.700, 0.816");
        }
        fall_transition (delay_3x5) {
          values ("0.145, 0.193, 0.241, 0.290, 0.338", \
                 "0.170, 0.227, 0.284, 0.341, 0.398", \
                 "0.196, 0.261, 0.327, 0.392, 0.457");
        }
      }
    }
    pin (Q_F) {
      direction : output;
      function : "!IQ";
      timing () {
        related_pin : "A_T";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B_T & !B_F & !A_F & !IQ";
        cell_fall (delay_3x5) {
          values ("0.157, 0.209, 0.261, 0.313, 0.365", \
                 "0.184, 0.246, 0.307, 0.368, 0.430", \
                 "0.212, 0.282, 0.353, 0.424, 0.494");
        }
        fall_transition (delay_3x5) {
          values ("0.118, 0.157, 0.196, 0.236, 0.275", \
                 "0.139, 0.185, 0.231, 0.277, 0.323", \
                 "0.159, 0.213, 0.266, 0.319, 0.372");
        }
      }
      timing () {
        related_pin : "B_T";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A_T & !A_F & !B_F & !IQ";
        cell_fall (delay_3x5) {
          values ("0.151, 0.201, 0.252, 0.302, 0.352", \
                 "0.178, 0.237, 0.296, 0.355, 0.414", \
                 "0.204, 0.272, 0.340, 0.408, 0.477");
        }
        fall_transition (delay_3x5) {
          values ("0.117, 0.156, 0.195, 0.234, 0.273", \
                 "0.137, 0.183, 0.229, 0.275, 0.321", \
                 "0.158, 0.211, 0.263, 0.316, 0.369");
        }
      }
      timing () {
        related_pin : "A_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B_F & !B_T & !A_T & IQ";
        cell_rise (delay_3x5) {
          values ("0.137, 0.182, 0.228, 0.273, 0.319", \
                 "0.161, 0.214, 0.268, 0.322, 0.375", \
                 "0.185, 0.247, 0.308, 0.370, 0.431");
        }
        rise_transition (delay_3x5) {
          values ("0.154, 0.205, 0.256, 0.307, 0.358", \
                 "0.181, 0.241, 0.301, 0.361, 0.421", \
                 "0.208, 0.277, 0.346, 0.415, 0.485");
        }
      }
      timing () {
        related_pin : "B_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A_F & !A_T & !B_T & IQ";
        cell_rise (delay_3x5) {
          values ("0.132, 0.176, 0.220, 0.264, 0.308", \
                 "0.155, 0.207, 0.259, 0.311, 0.363", \
                 "0.179, 0.238, 0.298, 0.357, 0.417");
        }
        rise_transition (delay_3x5) {
          values ("0.152, 0.203, 0.253, 0.304, 0.355", \
                 "0.179, 0.238, 0.298, 0.358, 0.417", \
                 "0.206, 0.274, 0.343, 0.411, 0.480");
        }
      }
    }
  }

  cell (hdr_csr_1) {
    area : 45.1584;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    statetable ("A B", "IQ") {
      table : "H H : - : H, \
               L L : - : L, \
               H L : - : N, \
               L H : - : N";
    }
    pin (IQ) { direction : internal; internal_node : IQ; }
    pin (A) { direction : input; capacitance : 0.0018; }
    pin (B) { direction : input; capacitance : 0.0018; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B & !IQ";
        cell_rise (delay_3x5) {
          values ("0.200, 0.260, 0.320, 0.380, 0.440", \
                 "0.240, 0.300, 0.360, 0.420, 0.480", \
                 "0.280, 0.340, 0.400, 0.460, 0.520");
        }
        rise_transition (delay_3x5) {
          values ("0.150, 0.200, 0.250, 0.300, 0.350", \
                 "0.170, 0.220, 0.270, 0.320, 0.370", \
                 "0.190, 0.240, 0.290, 0.340, 0.390");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A & !IQ";
        cell_rise (delay_3x5) {
          values ("0.200, 0.260, 0.320, 0.380, 0.440", \
                 "0.240, 0.300, 0.360, 0.420, 0.480", \
                 "0.280, 0.340, 0.400, 0.460, 0.520");
        }
        rise_transition (delay_3x5) {
          values ("0.150, 0.200, 0.250, 0.300, 0.350", \
                 "0.170, 0.220, 0.270, 0.320, 0.370", \
                 "0.190, 0.240, 0.290, 0.340, 0.390");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B & IQ";
        cell_fall (delay_3x5) {
          values ("0.200, 0.260, 0.320, 0.380, 0.440", \
                 "0.240, 0.300, 0.360, 0.420, 0.480", \
                 "0.280, 0.340, 0.400, 0.460, 0.520");
        }
        fall_transition (delay_3x5) {
          values ("0.150, 0.200, 0.250, 0.300, 0.350", \
                 "0.170, 0.220, 0.270, 0.320, 0.370", \
                 "0.190, 0.240, 0.290, 0.340, 0.390");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A & IQ";
        cell_fall (delay_3x5) {
          values ("0.200, 0.260, 0.320, 0.380, 0.440", \
                 "0.240, 0.300, 0.360, 0.420, 0.480", \
                 "0.280, 0.340, 0.400, 0.460, 0.520");
        }
        fall_transition (delay_3x5) {
          values ("0.150, 0.200, 0.250, 0.300, 0.350", \
                 "0.170, 0.220, 0.270, 0.320, 0.370", \
                 "0.190, 0.240, 0.290, 0.340, 0.390");
        }
      }
    }
  }

  cell (hdr_rsnor_1) {
    area : 62.0928;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    statetable ("S R", "IQ") {
      table : "H L : - : H, \
               L H : - : L, \
               L L : - : N";
    }
    pin (IQ) { direction : internal; internal_node : IQ; }
    pin (S) { direction : input; capacitance : 0.0018; }
    pin (R) { direction : input; capacitance : 0.0018; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!R & !IQ";
        cell_rise (delay_3x5) {
          values ("0.200, 0.260, 0.320, 0.380, 0.440", \
                 "0.240, 0.300, 0.360, 0.420, 0.480", \
                 "0.280, 0.340, 0.400, 0.460, 0.520");
        }
        rise_transition (delay_3x5) {
          values ("0.150, 0.200, 0.250, 0.300, 0.350", \
                 "0.170, 0.220, 0.270, 0.320, 0.370", \
                 "0.190, 0.240, 0.290, 0.340, 0.390");
        }
      }
      timing () {
        related_pin : "R";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!S & IQ";
        cell_fall (delay_3x5) {
          values ("0.200, 0.260, 0.320, 0.380, 0.440", \
                 "0.240, 0.300, 0.360, 0.420, 0.480", \
                 "0.280, 0.340, 0.400, 0.460, 0.520");
        }
        fall_transition (delay_3x5) {
          values ("0.150, 0.200, 0.250, 0.300, 0.350", \
                 "0.170, 0.220, 0.270, 0.320, 0.370", \
                 "0.190, 0.240, 0.290, 0.340, 0.390");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "!IQ";
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!R & !IQ";
        cell_fall (delay_3x5) {
          values ("0.200, 0.260, 0.320, 0.380, 0.440", \
                 "0.240, 0.300, 0.360, 0.420, 0.480", \
                 "0.280, 0.340, 0.400, 0.460, 0.520");
        }
        fall_transition (delay_3x5) {
          values ("0.150, 0.200, 0.250, 0.300, 0.350", \
                 "0.170, 0.220, 0.270, 0.320, 0.370", \
                 "0.190, 0.240, 0.290, 0.340, 0.390");
        }
      }
      timing () {
        related_pin : "R";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S & IQ";
        cell_rise (delay_3x5) {
          values ("0.200, 0.260, 0.320, 0.380, 0.440", \
                 "0.240, 0.300, 0.360, 0.420, 0.480", \
                 "0.280, 0.340, 0.400, 0.460, 0.520");
        }
        rise_transition (delay_3x5) {
          values ("0.150, 0.200, 0.250, 0.300, 0.350", \
                 "0.170, 0.220, 0.270, 0.320, 0.370", \
                 "0.190, 0.240, 0.290, 0.340, 0.390");
        }
      }
    }
  }

  cell (hdr_rep_1) {
    area : 56.448;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    statetable ("A_T A_F", "IQ") {
      table : "H L : - : H, \
               L H : - : L, \
               L L : - : N";
    }
    pin (IQ) { direction : internal; internal_node : IQ; }
    pin (A_T) { direction : input; capacitance : 0.0018; }
    pin (A_F) { direction : input; capacitance : 0.0018; }
    pin (Q_T) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "A_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A_F & !IQ";
        cell_rise (delay_3x5) {
          values ("0.200, 0.260, 0.320, 0.380, 0.440", \
                 "0.240, 0.300, 0.360, 0.420, 0.480", \
                 "0.280, 0.340, 0.400, 0.460, 0.520");
        }
        rise_transition (delay_3x5) {
          values ("0.150, 0.200, 0.250, 0.300, 0.350", \
                 "0.170, 0.220, 0.270, 0.320, 0.370", \
                 "0.190, 0.240, 0.290, 0.340, 0.390");
        }
      }
      timing () {
        related_pin : "A_F";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A_T & IQ";
        cell_fall (delay_3x5) {
          values ("0.200, 0.260, 0.320, 0.380, 0.440", \
                 "0.240, 0.300, 0.360, 0.420, 0.480", \
                 "0.280, 0.340, 0.400, 0.460, 0.520");
        }
        fall_transition (delay_3x5) {
          values ("0.150, 0.200, 0.250, 0.300, 0.350", \
                 "0.170, 0.220, 0.270, 0.320, 0.370", \
                 "0.190, 0.240, 0.290, 0.340, 0.390");
        }
      }
    }
    pin (Q_F) {
      direction : output;
      function : "!IQ";
      timing () {
        related_pin : "A_T";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A_F & !IQ";
        cell_fall (delay_3x5) {
          values ("0.200, 0.260, 0.320, 0.380, 0.440", \
                 "0.240, 0.300, 0.360, 0.420, 0.480", \
                 "0.280, 0.340, 0.400, 0.460, 0.520");
        }
        fall_transition (delay_3x5) {
          values ("0.150, 0.200, 0.250, 0.300, 0.350", \
                 "0.170, 0.220, 0.270, 0.320, 0.370", \
                 "0.190, 0.240, 0.290, 0.340, 0.390");
        }
      }
      timing () {
        related_pin : "A_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A_T & IQ";
        cell_rise (delay_3x5) {
          values ("0.200, 0.260, 0.320, 0.380, 0.440", \
                 "0.240, 0.300, 0.360, 0.420, 0.480", \
                 "0.280, 0.340, 0.400, 0.460, 0.520");
        }
        rise_transition (delay_3x5) {
          values ("0.150, 0.200, 0.250, 0.300, 0.350", \
                 "0.170, 0.220, 0.270, 0.320, 0.370", \
                 "0.190, 0.240, 0.290, 0.340, 0.390");
        }
      }
    }
  }

  cell (hdr_and2_1) {
    area : 22.5792;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "A & B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          values ("0.150, 0.180, 0.210, 0.240, 0.270", \
                 "0.170, 0.200, 0.230, 0.260, 0.290", \
                 "0.190, 0.220, 0.250, 0.280, 0.310");
        }
        rise_transition (delay_3x5) {
          values ("0.120, 0.150, 0.180, 0.210, 0.240", \
                 "0.140, 0.170, 0.200, 0.230, 0.260", \
                 "0.160, 0.190, 0.220, 0.250, 0.280");
        }
        cell_fall (delay_3x5) {
          values ("0.170, 0.200, 0.230, 0.260, 0.290", \
                 "0.190, 0.220, 0.250, 0.280, 0.310", \
                 "0.210, 0.240, 0.270, 0.300, 0.330");
        }
        fall_transition (delay_3x5) {
          values ("0.100, 0.130, 0.160, 0.190, 0.220", \
                 "0.120, 0.150, 0.180, 0.210, 0.240", \
                 "0.140, 0.170, 0.200, 0.230, 0.260");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          values ("0.160, 0.190, 0.220, 0.250, 0.280", \
                 "0.180, 0.210, 0.240, 0.270, 0.300", \
                 "0.200, 0.230, 0.260, 0.290, 0.320");
        }
        rise_transition (delay_3x5) {
          values ("0.130, 0.160, 0.190, 0.220, 0.250", \
                 "0.150, 0.180, 0.210, 0.240, 0.270", \
                 "0.170, 0.200, 0.230, 0.260, 0.290");
        }
        cell_fall (delay_3x5) {
          values ("0.180, 0.210, 0.240, 0.270, 0.300", \
                 "0.200, 0.230, 0.260, 0.290, 0.320", \
                 "0.220, 0.250, 0.280, 0.310, 0.340");
        }
        fall_transition (delay_3x5) {
          values ("0.110, 0.140, 0.170, 0.200, 0.230", \
                 "0.130, 0.160, 0.190, 0.220, 0.250", \
                 "0.150, 0.180, 0.210, 0.240, 0.270");
        }
      }
    }
  }

  cell (hdr_or2_1) {
    area : 22.5792;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "A | B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          values ("0.150, 0.180, 0.210, 0.240, 0.270", \
                 "0.170, 0.200, 0.230, 0.260, 0.290", \
                 "0.190, 0.220, 0.250, 0.280, 0.310");
        }
        rise_transition (delay_3x5) {
          values ("0.120, 0.150, 0.180, 0.210, 0.240", \
                 "0.140, 0.170, 0.200, 0.230, 0.260", \
                 "0.160, 0.190, 0.220, 0.250, 0.280");
        }
        cell_fall (delay_3x5) {
          values ("0.170, 0.200, 0.230, 0.260, 0.290", \
                 "0.190, 0.220, 0.250, 0.280, 0.310", \
                 "0.210, 0.240, 0.270, 0.300, 0.330");
        }
        fall_transition (delay_3x5) {
          values ("0.100, 0.130, 0.160, 0.190, 0.220", \
                 "0.120, 0.150, 0.180, 0.210, 0.240", \
                 "0.140, 0.170, 0.200, 0.230, 0.260");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          values ("0.160, 0.190, 0.220, 0.250, 0.280", \
                 "0.180, 0.210, 0.240, 0.270, 0.300", \
                 "0.200, 0.230, 0.260, 0.290, 0.320");
        }
        rise_transition (delay_3x5) {
          values ("0.130, 0.160, 0.190, 0.220, 0.250", \
                 "0.150, 0.180, 0.210, 0.240, 0.270", \
                 "0.170, 0.200, 0.230, 0.260, 0.290");
        }
        cell_fall (delay_3x5) {
          values ("0.180, 0.210, 0.240, 0.270, 0.300", \
                 "0.200, 0.230, 0.260, 0.290, 0.320", \
                 "0.220, 0.250, 0.280, 0.310, 0.340");
        }
        fall_transition (delay_3x5) {
          values ("0.110, 0.140, 0.170, 0.200, 0.230", \
                 "0.130, 0.160, 0.190, 0.220, 0.250", \
                 "0.150, 0.180, 0.210, 0.240, 0.270");
        }
      }
    }
  }

  cell (hdr_ao21_1) {
    area : 22.5792;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A1) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "(A1 & A2) | B";
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          values ("0.150, 0.180, 0.210, 0.240, 0.270", \
                 "0.170, 0.200, 0.230, 0.260, 0.290", \
                 "0.190, 0.220, 0.250, 0.280, 0.310");
        }
        rise_transition (delay_3x5) {
          values ("0.120, 0.150, 0.180, 0.210, 0.240", \
                 "0.140, 0.170, 0.200, 0.230, 0.260", \
                 "0.160, 0.190, 0.220, 0.250, 0.280");
        }
        cell_fall (delay_3x5) {
          values ("0.170, 0.200, 0.230, 0.260, 0.290", \
                 "0.190, 0.220, 0.250, 0.280, 0.310", \
                 "0.210, 0.240, 0.270, 0.300, 0.330");
        }
        fall_transition (delay_3x5) {
          values ("0.100, 0.130, 0.160, 0.190, 0.220", \
                 "0.120, 0.150, 0.180, 0.210, 0.240", \
                 "0.140, 0.170, 0.200, 0.230, 0.260");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          values ("0.160, 0.190, 0.220, 0.250, 0.280", \
                 "0.180, 0.210, 0.240, 0.270, 0.300", \
                 "0.200, 0.230, 0.260, 0.290, 0.320");
        }
        rise_transition (delay_3x5) {
          values ("0.130, 0.160, 0.190, 0.220, 0.250", \
                 "0.150, 0.180, 0.210, 0.240, 0.270", \
                 "0.170, 0.200, 0.230, 0.260, 0.290");
        }
        cell_fall (delay_3x5) {
          values ("0.180, 0.210, 0.240, 0.270, 0.300", \
                 "0.200, 0.230, 0.260, 0.290, 0.320", \
                 "0.220, 0.250, 0.280, 0.310, 0.340");
        }
        fall_transition (delay_3x5) {
          values ("0.110, 0.140, 0.170, 0.200, 0.230", \
                 "0.130, 0.160, 0.190, 0.220, 0.250", \
                 "0.150, 0.180, 0.210, 0.240, 0.270");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          values ("0.170, 0.200, 0.230, 0.260, 0.290", \
                 "0.190, 0.220, 0.250, 0.280, 0.310", \
                 "0.210, 0.240, 0.270, 0.300, 0.330");
        }
        rise_transition (delay_3x5) {
          values ("0.140, 0.170, 0.200, 0.230, 0.260", \
                 "0.160, 0.190, 0.220, 0.250, 0.280", \
                 "0.180, 0.210, 0.240, 0.270, 0.300");
        }
        cell_fall (delay_3x5) {
          values ("0.190, 0.220, 0.250, 0.280, 0.310", \
                 "0.210, 0.240, 0.270, 0.300, 0.330", \
                 "0.230, 0.260, 0.290, 0.320, 0.350");
        }
        fall_transition (delay_3x5) {
          values ("0.120, 0.150, 0.180, 0.210, 0.240", \
                 "0.140, 0.170, 0.200, 0.230, 0.260", \
                 "0.160, 0.190, 0.220, 0.250, 0.280");
        }
      }
    }
  }

  cell (hdr_oa21_1) {
    area : 22.5792;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A1) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "(A1 | A2) & B";
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          values ("0.150, 0.180, 0.210, 0.240, 0.270", \
                 "0.170, 0.200, 0.230, 0.260, 0.290", \
                 "0.190, 0.220, 0.250, 0.280, 0.310");
        }
        rise_transition (delay_3x5) {
          values ("0.120, 0.150, 0.180, 0.210, 0.240", \
                 "0.140, 0.170, 0.200, 0.230, 0.260", \
                 "0.160, 0.190, 0.220, 0.250, 0.280");
        }
        cell_fall (delay_3x5) {
          values ("0.170, 0.200, 0.230, 0.260, 0.290", \
                 "0.190, 0.220, 0.250, 0.280, 0.310", \
                 "0.210, 0.240, 0.270, 0.300, 0.330");
        }
        fall_transition (delay_3x5) {
          values ("0.100, 0.130, 0.160, 0.190, 0.220", \
                 "0.120, 0.150, 0.180, 0.210, 0.240", \
                 "0.140, 0.170, 0.200, 0.230, 0.260");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          values ("0.160, 0.190, 0.220, 0.250, 0.280", \
                 "0.180, 0.210, 0.240, 0.270, 0.300", \
                 "0.200, 0.230, 0.260, 0.290, 0.320");
        }
        rise_transition (delay_3x5) {
          values ("0.130, 0.160, 0.190, 0.220, 0.250", \
                 "0.150, 0.180, 0.210, 0.240, 0.270", \
                 "0.170, 0.200, 0.230, 0.260, 0.290");
        }
        cell_fall (delay_3x5) {
          values ("0.180, 0.210, 0.240, 0.270, 0.300", \
                 "0.200, 0.230, 0.260, 0.290, 0.320", \
                 "0.220, 0.250, 0.280, 0.310, 0.340");
        }
        fall_transition (delay_3x5) {
          values ("0.110, 0.140, 0.170, 0.200, 0.230", \
                 "0.130, 0.160, 0.190, 0.220, 0.250", \
                 "0.150, 0.180, 0.210, 0.240, 0.270");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          values ("0.170, 0.200, 0.230, 0.260, 0.290", \
                 "0.190, 0.220, 0.250, 0.280, 0.310", \
                 "0.210, 0.240, 0.270, 0.300, 0.330");
        }
        rise_transition (delay_3x5) {
          values ("0.140, 0.170, 0.200, 0.230, 0.260", \
                 "0.160, 0.190, 0.220, 0.250, 0.280", \
                 "0.180, 0.210, 0.240, 0.270, 0.300");
        }
        cell_fall (delay_3x5) {
          values ("0.190, 0.220, 0.250, 0.280, 0.310", \
                 "0.210, 0.240, 0.270, 0.300, 0.330", \
                 "0.230, 0.260, 0.290, 0.320, 0.350");
        }
        fall_transition (delay_3x5) {
          values ("0.120, 0.150, 0.180, 0.210, 0.240", \
                 "0.140, 0.170, 0.200, 0.230, 0.260", \
                 "0.160, 0.190, 0.220, 0.250, 0.280");
        }
      }
    }
  }

  cell (hdr_buf_1) {
    area : 22.5792;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          values ("0.150, 0.180, 0.210, 0.240, 0.270", \
                 "0.170, 0.200, 0.230, 0.260, 0.290", \
                 "0.190, 0.220, 0.250, 0.280, 0.310");
        }
        rise_transition (delay_3x5) {
          values ("0.120, 0.150, 0.180, 0.210, 0.240", \
                 "0.140, 0.170, 0.200, 0.230, 0.260", \
                 "0.160, 0.190, 0.220, 0.250, 0.280");
        }
        cell_fall (delay_3x5) {
          values ("0.170, 0.200, 0.230, 0.260, 0.290", \
                 "0.190, 0.220, 0.250, 0.280, 0.310", \
                 "0.210, 0.240, 0.270, 0.300, 0.330");
        }
        fall_transition (delay_3x5) {
          values ("0.100, 0.130, 0.160, 0.190, 0.220", \
                 "0.120, 0.150, 0.180, 0.210, 0.240", \
                 "0.140, 0.170, 0.200, 0.230, 0.260");
        }
      }
    }
  }

  cell (hdr_s2dr_1) {
    area : 79.0272;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) {
      direction : input;
      capacitance : 0.0103;
    }
    pin (Y_T) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_3x5) {
          values ("0.410, 0.440, 0.470, 0.500, 0.530", \
                 "0.430, 0.460, 0.490, 0.520, 0.550", \
                 "0.450, 0.480, 0.510, 0.540, 0.570");
        }
        rise_transition (delay_3x5) {
          values ("0.120, 0.150, 0.180, 0.210, 0.240", \
                 "0.140, 0.170, 0.200, 0.230, 0.260", \
                 "0.160, 0.190, 0.220, 0.250, 0.280");
        }
        cell_fall (delay_3x5) {
          values ("0.290, 0.320, 0.350, 0.380, 0.410", \
                 "0.310, 0.340, 0.370, 0.400, 0.430", \
                 "0.330, 0.360, 0.390, 0.420, 0.450");
        }
        fall_transition (delay_3x5) {
          values ("0.100, 0.130, 0.160, 0.190, 0.220", \
                 "0.120, 0.150, 0.180, 0.210, 0.240", \
                 "0.140, 0.170, 0.200, 0.230, 0.260");
        }
      }
    }
    pin (Y_F) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_3x5) {
          values ("0.530, 0.560, 0.590, 0.620, 0.650", \
                 "0.550, 0.580, 0.610, 0.640, 0.670", \
                 "0.570, 0.600, 0.630, 0.660, 0.690");
        }
        rise_transition (delay_3x5) {
          values ("0.130, 0.160, 0.190, 0.220, 0.250", \
                 "0.150, 0.180, 0.210, 0.240, 0.270", \
                 "0.170, 0.200, 0.230, 0.260, 0.290");
        }
        cell_fall (delay_3x5) {
          values ("0.190, 0.220, 0.250, 0.280, 0.310", \
                 "0.210, 0.240, 0.270, 0.300, 0.330", \
                 "0.230, 0.260, 0.290, 0.320, 0.350");
        }
        fall_transition (delay_3x5) {
          values ("0.110, 0.140, 0.170, 0.200, 0.230", \
                 "0.130, 0.160, 0.190, 0.220, 0.250", \
                 "0.150, 0.180, 0.210, 0.240, 0.270");
        }
      }
    }
  }

  cell (hdr_buf_4) {
    area : 22.5792;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          values ("0.150, 0.180, 0.210, 0.240, 0.270", \
                 "0.170, 0.200, 0.230, 0.260, 0.290", \
                 "0.190, 0.220, 0.250, 0.280, 0.310");
        }
        rise_transition (delay_3x5) {
          values ("0.120, 0.150, 0.180, 0.210, 0.240", \
                 "0.140, 0.170, 0.200, 0.230, 0.260", \
                 "0.160, 0.190, 0.220, 0.250, 0.280");
        }
        cell_fall (delay_3x5) {
          values ("0.170, 0.200, 0.230, 0.260, 0.290", \
                 "0.190, 0.220, 0.250, 0.280, 0.310", \
                 "0.210, 0.240, 0.270, 0.300, 0.330");
        }
        fall_transition (delay_3x5) {
          values ("0.100, 0.130, 0.160, 0.190, 0.220", \
                 "0.120, 0.150, 0.180, 0.210, 0.240", \
                 "0.140, 0.170, 0.200, 0.230, 0.260");
        }
      }
    }
  }

  cell (hdr_tiehi_1) {
    area : 11.2896;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (Y) {
      direction : output;
      function : "1";
    }
  }

  cell (hdr_tielo_1) {
    area : 11.2896;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (Y) {
      direction : output;
      function : "0";
    }
  }
}
