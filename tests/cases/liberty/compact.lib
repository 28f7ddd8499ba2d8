library ("ep12_compact") {
  delay_model : table_lookup;
  time_unit : "1ns";
  cell ("ep12_spaced_ab") {
    area : 3.7536;
    pin ("A") { direction : input; capacitance : 0.0021; }
    pin ("B") { direction : input; capacitance : 0.0022; }
    pin ("Y") {
      direction : output;
      function : "!(A&B)";
      timing () { related_pin : "A"; timing_sense : negative_unate; cell_rise ("del_1_3_3") { index_1 ("0.01, 0.02, 0.053"); index_2 ("0.001, 0.002, 0.0036"); values ("0.010, 0.011, 0.012", "0.013, 0.014, 0.015", "0.016, 0.017, 0.031"); } cell_fall ("del_1_3_3") { index_1 ("0.01, 0.02, 0.053"); index_2 ("0.001, 0.002, 0.0036"); values ("0.010, 0.011, 0.012", "0.013, 0.014, 0.015", "0.016, 0.017, 0.032"); } } timing () { related_pin : "B"; timing_sense : negative_unate; cell_rise ("del_1_3_3") { index_1 ("0.01, 0.02, 0.053"); index_2 ("0.001, 0.002, 0.0036"); values ("0.010, 0.011, 0.012", "0.013, 0.014, 0.015", "0.016, 0.017, 0.041"); } cell_fall ("del_1_3_3") { index_1 ("0.01, 0.02, 0.053"); index_2 ("0.001, 0.002, 0.0036"); values ("0.010, 0.011, 0.012", "0.013, 0.014, 0.015", "0.016, 0.017, 0.042"); } }
    }
  }
  cell ("ep12_spaced_ba") {
    area : 3.7536;
    pin ("A") { direction : input; capacitance : 0.0021; }
    pin ("B") { direction : input; capacitance : 0.0022; }
    pin ("Y") {
      direction : output;
      function : "!(A&B)";
      timing () { related_pin : "B"; timing_sense : negative_unate; cell_rise ("del_1_3_3") { index_1 ("0.01, 0.02, 0.053"); index_2 ("0.001, 0.002, 0.0036"); values ("0.010, 0.011, 0.012", "0.013, 0.014, 0.015", "0.016, 0.017, 0.041"); } cell_fall ("del_1_3_3") { index_1 ("0.01, 0.02, 0.053"); index_2 ("0.001, 0.002, 0.0036"); values ("0.010, 0.011, 0.012", "0.013, 0.014, 0.015", "0.016, 0.017, 0.042"); } } timing () { related_pin : "A"; timing_sense : negative_unate; cell_rise ("del_1_3_3") { index_1 ("0.01, 0.02, 0.053"); index_2 ("0.001, 0.002, 0.0036"); values ("0.010, 0.011, 0.012", "0.013, 0.014, 0.015", "0.016, 0.017, 0.031"); } cell_fall ("del_1_3_3") { index_1 ("0.01, 0.02, 0.053"); index_2 ("0.001, 0.002, 0.0036"); values ("0.010, 0.011, 0.012", "0.013, 0.014, 0.015", "0.016, 0.017, 0.032"); } }
    }
  }
  cell ("ep12_tight_ab") {
    area : 3.7536;
    pin ("A") { direction : input; capacitance : 0.0021; }
    pin ("B") { direction : input; capacitance : 0.0022; }
    pin ("Y") {
      direction : output;
      function : "!(A&B)";
      timing(){ related_pin : "A"; timing_sense : negative_unate; cell_rise ("del_1_3_3") { index_1 ("0.01, 0.02, 0.053"); index_2 ("0.001, 0.002, 0.0036"); values ("0.010, 0.011, 0.012", "0.013, 0.014, 0.015", "0.016, 0.017, 0.031"); } cell_fall ("del_1_3_3") { index_1 ("0.01, 0.02, 0.053"); index_2 ("0.001, 0.002, 0.0036"); values ("0.010, 0.011, 0.012", "0.013, 0.014, 0.015", "0.016, 0.017, 0.032"); } }timing(){ related_pin : "B"; timing_sense : negative_unate; cell_rise ("del_1_3_3") { index_1 ("0.01, 0.02, 0.053"); index_2 ("0.001, 0.002, 0.0036"); values ("0.010, 0.011, 0.012", "0.013, 0.014, 0.015", "0.016, 0.017, 0.041"); } cell_fall ("del_1_3_3") { index_1 ("0.01, 0.02, 0.053"); index_2 ("0.001, 0.002, 0.0036"); values ("0.010, 0.011, 0.012", "0.013, 0.014, 0.015", "0.016, 0.017, 0.042"); } }
    }
  }
  cell ("ep12_tight_ba") {
    area : 3.7536;
    pin ("A") { direction : input; capacitance : 0.0021; }
    pin ("B") { direction : input; capacitance : 0.0022; }
    pin ("Y") {
      direction : output;
      function : "!(A&B)";
      timing(){ related_pin : "B"; timing_sense : negative_unate; cell_rise ("del_1_3_3") { index_1 ("0.01, 0.02, 0.053"); index_2 ("0.001, 0.002, 0.0036"); values ("0.010, 0.011, 0.012", "0.013, 0.014, 0.015", "0.016, 0.017, 0.041"); } cell_fall ("del_1_3_3") { index_1 ("0.01, 0.02, 0.053"); index_2 ("0.001, 0.002, 0.0036"); values ("0.010, 0.011, 0.012", "0.013, 0.014, 0.015", "0.016, 0.017, 0.042"); } }timing(){ related_pin : "A"; timing_sense : negative_unate; cell_rise ("del_1_3_3") { index_1 ("0.01, 0.02, 0.053"); index_2 ("0.001, 0.002, 0.0036"); values ("0.010, 0.011, 0.012", "0.013, 0.014, 0.015", "0.016, 0.017, 0.031"); } cell_fall ("del_1_3_3") { index_1 ("0.01, 0.02, 0.053"); index_2 ("0.001, 0.002, 0.0036"); values ("0.010, 0.011, 0.012", "0.013, 0.014, 0.015", "0.016, 0.017, 0.032"); } }
    }
  }
}
