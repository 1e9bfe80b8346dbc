/* damage case for the OpenSTA read check: a register constraint with a misspelt timing_type */
library (liberty_sta_bad) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1, pf) ;
  cell (bad_dff) {
    area : 1 ;
    ff (IQ, IQN) { clocked_on : "!CLK" ; next_state : "D" ; }
    pin (CLK) { direction : input ; clock : true ; capacitance : 0.001 ; }
    pin (D) {
      direction : input ; capacitance : 0.001 ;
      timing () { related_pin : "CLK" ; timing_type : setup_falingg ; rise_constraint (scalar) { values ("0.1") ; } }
    }
    pin (Q) { direction : output ; function : "IQ" ; }
  }
}
