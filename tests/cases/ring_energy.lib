/* One inverter with round tables, loads in fF, for the ring's energy reading */
library (ring_energy) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  leakage_power_unit : "1pW" ;
  capacitive_load_unit (1, ff) ;
  nom_voltage : 3.3 ;

  lu_table_template (delay_template) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.3") ;
    index_2 ("10, 30") ;
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.3") ;
    index_2 ("10, 30") ;
  }

  cell (hdr_inv_1) {
    pin (A) {
      direction : input ;
      capacitance : 5 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_template) {
          values ("0.1, 0.2", "0.3, 0.4") ;
        }
        rise_transition (delay_template) {
          values ("0.1, 0.2", "0.3, 0.4") ;
        }
        cell_fall (delay_template) {
          values ("0.1, 0.2", "0.3, 0.4") ;
        }
        fall_transition (delay_template) {
          values ("0.1, 0.2", "0.3, 0.4") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template) {
          values ("10, 20", "30, 40") ;
        }
        fall_power (energy_template) {
          values ("-2, -4", "6, 8") ;
        }
      }
    }
  }
}
