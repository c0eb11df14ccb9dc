/* A written library of two cells for the calibration and multiplier tests */
library ("omleak__tt_100C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, "pf");
  nom_process : 1.0;
  nom_temperature : 100.0;
  nom_voltage : 1.8;
  default_operating_conditions : "tt_100C_1v80";
  operating_conditions ("tt_100C_1v80") {
    process : 1.0;
    temperature : 100.0;
    voltage : 1.8;
  }
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0.0);
  cell ("sky130_fd_sc_hd__inv_1") {
    cell_leakage_power : 1.5e-02;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : "VPWR";
      value : 1.6e-02;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VPWR";
      value : 1.4e-02;
    }
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
    }
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    cell_leakage_power : 1.4e-02;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    leakage_power () {
      when : "!A&!B";
      related_pg_pin : "VPWR";
      value : 1.7e-03;
    }
    leakage_power () {
      when : "!A&B";
      related_pg_pin : "VPWR";
      value : 1.5e-02;
    }
    leakage_power () {
      when : "A&!B";
      related_pg_pin : "VPWR";
      value : 1.2e-02;
    }
    leakage_power () {
      when : "A&B";
      related_pg_pin : "VPWR";
      value : 2.6e-02;
    }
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
}
