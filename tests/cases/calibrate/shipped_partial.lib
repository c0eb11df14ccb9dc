/* A shipped-style library in which nand2_1 holds one of its four states, without
   related_pg_pin, and the inverter holds both. The tests gzip it at run time. */
library ("shipped_tt_025C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, "pf");
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    process : 1.0;
    temperature : 25.0;
    voltage : 1.8;
  }
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0.0);
  cell ("sky130_fd_sc_hd__inv_1") {
    leakage_power () {
      value : 0.004;
      when : "A";
    }
    leakage_power () {
      value : 0.0002;
      when : "!A";
    }
    cell_leakage_power : 0.0021;
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
    }
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    leakage_power () {
      value : 0.00008;
      when : "!A&!B";
    }
    cell_leakage_power : 0.00008;
    pin ("A") {
      direction : "input";
    }
    pin ("B") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B)";
    }
  }
  cell ("caltest_inv_1") {
    leakage_power () {
      value : 0.0002;
      when : "!A";
    }
    cell_leakage_power : 0.0002;
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
    }
  }
}
