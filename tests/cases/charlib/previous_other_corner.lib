/* Test case: a library of another corner (ss), which a tt characterisation must refuse as its previous library. */
library (tarsize_ss) {
  nom_voltage : 1.08;
}
