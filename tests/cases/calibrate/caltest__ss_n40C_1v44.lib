/* A written library of the test inverter for the calibration run tests */
library ("caltest__ss_n40C_1v44") {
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
  cell ("caltest_inv_1") {
    cell_leakage_power : 6.7000e-06;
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
      value : 2.4e-06;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VPWR";
      value : 1.1e-05;
    }
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
    }
  }
}
