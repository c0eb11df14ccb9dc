/* Test case: made-up values for the kit inverter, which verify finds wrong */
/* omleak section: tt */
library ("omleak__tt_025C_1v80") {
  /* omleak sample temps_c: -40 -28.1 -14.7 0.6 18.3 38.9 63.2 92.4 125 */
  /* omleak sample vdds: 1.25 1.4 1.55 1.7 1.85 2 */
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, "pf");
  nom_process : 1.0;
  nom_temperature : 25;
  nom_voltage : 1.8;
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    process : 1.0;
    temperature : 25;
    voltage : 1.8;
  }
  voltage_map ("VGND", 0.0);
  voltage_map ("VNB", 0.0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
    cell_leakage_power : 1.000000e+02;
    leakage_power () {
      when : "!A";
      related_pg_pin : "VPWR";
      value : 1.000000e+02;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VPWR";
      value : 1.000000e+02;
    }
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
    }
  }
}
