/* Test case: a garbled previous library; the characterisation must stop on it. */
library (tarsize_tt) {
  cell (tsz_mlfoot4_1) {
    pin (A0) {
      timing () {
        values ( "0.1, 0.2" 
