/* The shipped-style library with a garbled when */
library ("shipped_tt_025C_1v80") {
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
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    process : 1.0;
    temperature : 25.0;
    voltage : 1.8;
  }
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0.0);
  cell ("sky130_fd_sc_hd__buf_1") {
    leakage_power () {
      value : 1.0;
      when : "A";
    }
    pin ("A") {
      direction : "input";
      internal_power () {
        rise_power ("scalar") {
          values ("0.1, 0.2", \
                  "0.3, 0.4");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    leakage_power () {
      value : 7.9423;
      when : "B & A";
    }
    leakage_power () {
      value : 0.2796;
      when : "B&&!A";
    }
    leakage_power () {
      value : 0.0300588;
      when : "!A & !B";
    }
    leakage_power () {
      value : 0.2199;
      when : "!B A";
    }
    cell_leakage_power : 2.1179;
    pin ("A") {
      direction : "input";
    }
    pin ("B") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A) | (!B)";
    }
  }
}
