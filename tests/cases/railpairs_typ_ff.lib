/* ---------------------------------------------------------------------------
 * railpairs_typ_ff.lib  --  the pin loads of railpairs_typ.lib, in fF
 * ------------------------------------------------------------------------- */
library (railpairs_typ) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, ff) ;

  cell (hdr_inv_1) {
    pg_pin (VDD) { voltage_name : VDD ; pg_type : primary_power ; }
    pg_pin (VSS) { voltage_name : VSS ; pg_type : primary_ground ; }
    pin (A) {
      direction : input ;
      capacitance : 3 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
    }
  }

  cell (hdr_and2_1) {
    pin (A) {
      direction : input ;
      capacitance : 5 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 4 ;
    }
    pin (Y) {
      direction : output ;
      function : "A & B" ;
    }
  }

  cell (hdr_tap_1) {
    dont_use : true ;
  }
}
