// Liberty text of the verify tests
#pragma once

#include <string>

#include <fmt/format.h>

// Corner of a test library
struct Condition {
  std::string corner;
  double vdd = 0;   // V
  double temp = 0;  // C
};

inline const Condition room{"tt_025C_1v80", 1.8, 25};
inline const Condition warm{"tt_060C_1v60", 1.6, 60};

// Library head at one corner in the kit's units, with omleak's section and sample comments when
// `grid` is set. The caller adds the cells and the closing brace.
inline std::string library_head(const std::string& corner, double voltage, double temp, bool grid) {
  std::string comments = grid ? "  /* omleak section: tt */\n"
                                "  /* omleak sample temps_c: -40 -28.1 -14.7 0.6 18.3 38.9 63.2 92.4 125 */\n"
                                "  /* omleak sample vdds: 1.25 1.4 1.55 1.7 1.85 2 */\n"
                              : "";
  return fmt::format(
      "library (\"omleak__{0}\") {{\n"
      "{1}"
      "  technology (\"cmos\");\n"
      "  delay_model : \"table_lookup\";\n"
      "  time_unit : \"1ns\";\n"
      "  voltage_unit : \"1V\";\n"
      "  leakage_power_unit : \"1nW\";\n"
      "  current_unit : \"1mA\";\n"
      "  pulling_resistance_unit : \"1kohm\";\n"
      "  capacitive_load_unit (1.0, \"pf\");\n"
      "  nom_process : 1.0;\n"
      "  nom_temperature : {3};\n"
      "  nom_voltage : {2};\n"
      "  default_operating_conditions : \"{0}\";\n"
      "  operating_conditions (\"{0}\") {{\n"
      "    process : 1.0;\n"
      "    temperature : {3};\n"
      "    voltage : {2};\n"
      "  }}\n"
      "  voltage_map (\"VGND\", 0.0);\n"
      "  voltage_map (\"VNB\", 0.0);\n"
      "  voltage_map (\"VPB\", {2});\n"
      "  voltage_map (\"VPWR\", {2});\n",
      corner, comments, voltage, temp);
}
