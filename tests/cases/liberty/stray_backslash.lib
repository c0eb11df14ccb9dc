/* Library header for the reader tests.
   Everything after the first cell group is left unread. */
library ("small") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, "pf");
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  lu_table_template ("del_1_2_2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.5");
    index_2 ("0.001, 0.1");
  }
  normalized_driver_waveform ("del_1_2_2") {
    values ("0.0, 0.5", \ "0.0, 1.0");
            "0.0, 1.0");
  }
  default_operating_conditions : "typical";
  operating_conditions ("typical") {
    process : 1.0;
    temperature : 25.0; /* inline comment */
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  operating_conditions ("other") {
    process : 1.0;
    temperature : 100.0;
    voltage : 1.6;
  }
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0.0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VNB", 0.0);
  cell ("first") {
    this line is not Liberty and is never read
