/* A shipped-style library of a corner whose cells carry no leakage: no leakage_power group,
   and cell_leakage_power 0 or none. The tests gzip it at run time. */
library ("shipped_ss_n40C_1v44") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, "pf");
  nom_process : 1.0;
  nom_temperature : -40.0;
  nom_voltage : 1.44;
  default_operating_conditions : "ss_n40C_1v44";
  operating_conditions ("ss_n40C_1v44") {
    process : 1.0;
    temperature : -40.0;
    voltage : 1.44;
  }
  voltage_map ("VPWR", 1.44);
  voltage_map ("VGND", 0.0);
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.75;
    cell_leakage_power : 0.0000000000;
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
    }
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.75;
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
    cell_leakage_power : 0.0;
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
    }
  }
}
