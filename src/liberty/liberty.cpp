// Liberty header reader and library writer
#include "liberty/liberty.h"

#include <cctype>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "util/error.h"
#include "util/files.h"

namespace omleak {

namespace {

struct Token {
  enum Kind { Word, String, Punct, End } kind = End;
  std::string text;
  int line = 0;
};

// Liberty tokens read line by line, so the cell library after the header is never read
class Lexer {
 public:
  Lexer(std::istream& in, const fs::path& file) : name_(file.string()), in_(in) {}

  const std::string& name() const { return name_; }
  int line() const { return line_; }

  Token next() { return scan(); }

 private:
  bool next_line() {
    if (!std::getline(in_, text_)) return false;
    if (!text_.empty() && text_.back() == '\r') text_.pop_back();
    ++line_;
    position_ = 0;
    return true;
  }

  static bool is_word_char(char c) {
    return !std::isspace(static_cast<unsigned char>(c)) && c != ':' && c != ';' && c != '(' &&
           c != ')' && c != '{' && c != '}' && c != ',' && c != '"' && c != '\\';
  }

  // Skip a backslash that ends its line, the only place one may stand
  void continuation() {
    if (!trim(text_.substr(position_ + 1)).empty())
      fail_at(name_, line_, "a backslash must end its line");
    position_ = text_.size();
  }

  Token scan() {
    for (;;) {
      // Advance past blanks and line ends
      while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
        ++position_;
      if (position_ >= text_.size()) {
        if (!next_line()) return Token{Token::End, "", line_};
        continue;
      }

      char c = text_[position_];
      if (c == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '*') {
        skip_comment();
        continue;
      }
      if (c == '\\') {
        continuation();
        continue;
      }
      if (c == '"') return quoted();
      if (!is_word_char(c)) {
        ++position_;
        return Token{Token::Punct, std::string(1, c), line_};
      }

      size_t start = position_;
      while (position_ < text_.size() && is_word_char(text_[position_]) &&
             text_.compare(position_, 2, "/*") != 0)
        ++position_;
      return Token{Token::Word, text_.substr(start, position_ - start), line_};
    }
  }

  void skip_comment() {
    int opened = line_;
    position_ += 2;
    for (;;) {
      size_t close = text_.find("*/", position_);
      if (close != std::string::npos) {
        position_ = close + 2;
        return;
      }
      if (!next_line()) fail_at(name_, opened, "comment is never closed");
    }
  }

  // A string ends on its own line unless a backslash continues it
  Token quoted() {
    int opened = line_;
    std::string value;
    ++position_;
    for (;;) {
      if (position_ >= text_.size()) fail_at(name_, opened, "quoted string is not closed on its line");
      char c = text_[position_++];
      if (c == '"') return Token{Token::String, value, opened};
      if (c == '\\' && trim(text_.substr(position_)).empty()) {
        if (!next_line()) fail_at(name_, opened, "quoted string is not closed");
        continue;
      }
      value += c;
    }
  }

  std::string name_;
  std::istream& in_;
  std::string text_;
  size_t position_ = 0;
  int line_ = 0;
};

std::string describe(const Token& token) {
  switch (token.kind) {
    case Token::End: return "end of file";
    case Token::String: return "\"" + token.text + "\"";
    default: return "'" + token.text + "'";
  }
}

// One statement: `name : value ;`, `name (args) ;` or `name (args) {`
struct Statement {
  enum Kind { Simple, Complex, Group, Close, End } kind = End;
  std::string name;
  std::vector<Token> values;
  int line = 0;
};

Statement read_statement(Lexer& lexer) {
  Token first = lexer.next();
  Statement statement;
  statement.line = first.line;
  if (first.kind == Token::End) return statement;
  if (first.kind == Token::Punct && first.text == "}") {
    statement.kind = Statement::Close;
    return statement;
  }
  if (first.kind != Token::Word)
    fail_at(lexer.name(), first.line, "expected an attribute or group name, found " + describe(first));
  statement.name = first.text;

  Token mark = lexer.next();
  if (mark.kind == Token::Punct && mark.text == ":") {
    Token value = lexer.next();
    if (value.kind != Token::Word && value.kind != Token::String)
      fail_at(lexer.name(), value.line, "attribute " + first.text + " has no value");
    Token end = lexer.next();
    if (end.kind != Token::Punct || end.text != ";")
      fail_at(lexer.name(), statement.line,
              "expected ';' after the value of " + first.text + ", found " + describe(end));
    statement.kind = Statement::Simple;
    statement.values.push_back(value);
    return statement;
  }
  if (!(mark.kind == Token::Punct && mark.text == "("))
    fail_at(lexer.name(), mark.line,
            "expected ':' or '(' after " + first.text + ", found " + describe(mark));

  // Gather comma-separated arguments
  for (;;) {
    Token token = lexer.next();
    if (token.kind == Token::Punct && token.text == ")") break;
    if (token.kind != Token::Word && token.kind != Token::String)
      fail_at(lexer.name(), token.line, "bad argument of " + first.text + ": " + describe(token));
    statement.values.push_back(token);
    Token separator = lexer.next();
    if (separator.kind == Token::Punct && separator.text == ")") break;
    if (!(separator.kind == Token::Punct && separator.text == ","))
      fail_at(lexer.name(), separator.line,
              "expected ',' or ')' in " + first.text + ", found " + describe(separator));
  }

  Token end = lexer.next();
  if (end.kind == Token::Punct && end.text == ";") {
    statement.kind = Statement::Complex;
  } else if (end.kind == Token::Punct && end.text == "{") {
    statement.kind = Statement::Group;
  } else {
    fail_at(lexer.name(), end.line,
            "expected ';' or '{' after " + first.text + "(...), found " + describe(end));
  }
  return statement;
}

// Read a statement inside a group below the library. A cell group there means the
// group lost its closing brace, which is reported at the line that opened it.
Statement read_inner(Lexer& lexer, const std::string& name, int opened) {
  Statement statement = read_statement(lexer);
  if (statement.kind == Statement::End)
    fail_at(lexer.name(), opened, "group " + name + " is not closed before end of file");
  if (statement.kind == Statement::Group && statement.name == "cell")
    fail_at(lexer.name(), opened,
            "group " + name + " is not closed before the cell group on line " +
                std::to_string(statement.line));
  return statement;
}

// Skip a group body, checking every statement and brace in it
void skip_group(Lexer& lexer, const std::string& name, int opened) {
  for (;;) {
    Statement statement = read_inner(lexer, name, opened);
    if (statement.kind == Statement::Close) return;
    if (statement.kind == Statement::Group) skip_group(lexer, statement.name, statement.line);
  }
}

double number(const Lexer& lexer, const Token& token) {
  return parse_double(token.text, lexer.name() + ":" + std::to_string(token.line));
}

void expect_count(const Lexer& lexer, const Statement& statement, size_t count) {
  if (statement.values.size() != count)
    fail_at(lexer.name(), statement.line,
            statement.name + " takes " + std::to_string(count) + " values, found " +
                std::to_string(statement.values.size()));
}

OperatingConditions read_conditions(Lexer& lexer, const Statement& group) {
  expect_count(lexer, group, 1);
  OperatingConditions conditions;
  conditions.name = group.values[0].text;
  bool process = false, temperature = false, voltage = false;
  for (;;) {
    Statement statement = read_inner(lexer, group.name, group.line);
    if (statement.kind == Statement::Close) break;
    if (statement.kind == Statement::Group) {
      skip_group(lexer, statement.name, statement.line);
      continue;
    }
    if (statement.kind != Statement::Simple) continue;

    const Token& value = statement.values[0];
    if (statement.name == "process") {
      conditions.process = number(lexer, value);
      process = true;
    } else if (statement.name == "temperature") {
      conditions.temperature = number(lexer, value);
      temperature = true;
    } else if (statement.name == "voltage") {
      conditions.voltage = number(lexer, value);
      voltage = true;
    } else if (statement.name == "tree_type") {
      conditions.tree_type = value.text;
    }
  }

  // Insist on the three values a corner needs
  std::string what = "operating_conditions \"" + conditions.name + "\" has no ";
  if (!process) fail_at(lexer.name(), group.line, what + "process");
  if (!temperature) fail_at(lexer.name(), group.line, what + "temperature");
  if (!voltage) fail_at(lexer.name(), group.line, what + "voltage");
  return conditions;
}

std::string format_float(double value) {
  std::string text = fmt::format("{:.10g}", value);
  if (text.find_first_of(".eEn") == std::string::npos) text += ".0";
  return text;
}

std::string quote(const std::string& text, const std::string& what) {
  if (text.find_first_of("\"\n\\") != std::string::npos)
    throw Error("Liberty " + what + " cannot hold a quote, backslash or line break: " + text);
  return "\"" + text + "\"";
}

std::string comment(const std::string& text) {
  if (text.find("*/") != std::string::npos || text.find('\n') != std::string::npos)
    throw Error("Liberty comment cannot hold '*/' or a line break: " + text);
  return "/* " + text + " */";
}

KitHeader read_header(std::istream& in, const fs::path& file) {
  Lexer lexer(in, file);
  KitHeader header;
  header.file = file;

  // Open the library group
  Statement library = read_statement(lexer);
  if (library.kind == Statement::End) fail_in(file.string(), "holds no library group");
  if (library.kind != Statement::Group || library.name != "library")
    fail_at(file.string(), library.line, "expected library (\"NAME\") {");
  expect_count(lexer, library, 1);
  header.library = library.values[0].text;

  // Collect library attributes up to the first cell
  std::set<std::string> seen;
  std::set<std::string> conditions_seen;
  std::set<std::string> voltages_seen;
  int cell_line = 0;
  for (;;) {
    Statement statement = read_statement(lexer);
    if (statement.kind == Statement::End)
      fail_at(file.string(), lexer.line(), "end of file before any cell group");
    if (statement.kind == Statement::Close)
      fail_at(file.string(), statement.line, "library group closes before any cell group");

    if (statement.kind == Statement::Group) {
      if (statement.name == "cell") {
        cell_line = statement.line;
        break;
      }
      if (statement.name == "operating_conditions") {
        OperatingConditions conditions = read_conditions(lexer, statement);
        if (!conditions_seen.insert(conditions.name).second)
          fail_at(file.string(), statement.line,
                  "operating_conditions \"" + conditions.name + "\" is given twice");
        header.operating_conditions.push_back(conditions);
      } else {
        skip_group(lexer, statement.name, statement.line);
      }
      continue;
    }

    const std::string& name = statement.name;
    if (statement.kind == Statement::Complex) {
      if (name == "capacitive_load_unit") {
        expect_count(lexer, statement, 2);
        header.capacitive_load_value = number(lexer, statement.values[0]);
        header.capacitive_load_unit = statement.values[1].text;
      } else if (name == "voltage_map") {
        expect_count(lexer, statement, 2);
        std::string rail = statement.values[0].text;
        if (!voltages_seen.insert(rail).second)
          fail_at(file.string(), statement.line, "voltage_map \"" + rail + "\" is given twice");
        header.voltage_map.emplace_back(rail, number(lexer, statement.values[1]));
        continue;
      } else {
        continue;
      }
    } else {
      const Token& value = statement.values[0];
      if (name == "time_unit") header.time_unit = value.text;
      else if (name == "voltage_unit") header.voltage_unit = value.text;
      else if (name == "leakage_power_unit") header.leakage_power_unit = value.text;
      else if (name == "current_unit") header.current_unit = value.text;
      else if (name == "pulling_resistance_unit") header.pulling_resistance_unit = value.text;
      else if (name == "nom_process") header.nom_process = number(lexer, value);
      else if (name == "nom_temperature") header.nom_temperature = number(lexer, value);
      else if (name == "nom_voltage") header.nom_voltage = number(lexer, value);
      else if (name == "default_operating_conditions") header.default_operating_conditions = value.text;
      else continue;
    }
    if (!seen.insert(name).second) fail_at(file.string(), statement.line, name + " is given twice");
  }

  // Require every unit and nominal value
  for (const char* required :
       {"time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit",
        "capacitive_load_unit", "nom_process", "nom_temperature", "nom_voltage",
        "default_operating_conditions"}) {
    if (!seen.count(required))
      fail_at(file.string(), cell_line, std::string("no ") + required + " before the first cell");
  }
  if (header.voltage_map.empty()) fail_at(file.string(), cell_line, "no voltage_map before the first cell");
  if (!conditions_seen.count(header.default_operating_conditions))
    fail_at(file.string(), cell_line,
            "no operating_conditions named \"" + header.default_operating_conditions +
                "\" (default_operating_conditions) before the first cell");
  return header;
}

}  // namespace

KitHeader read_kit_header(const fs::path& file) {
  if (is_gzip_name(file)) return parse_kit_header(read_liberty_text(file), file);
  std::ifstream in(file);
  if (!in) fail_in(file.string(), "cannot be read");
  return read_header(in, file);
}

KitHeader parse_kit_header(const std::string& text, const fs::path& file) {
  std::istringstream in(text);
  return read_header(in, file);
}

double leakage_unit_watts(const KitHeader& header) {
  const std::string& unit = header.leakage_power_unit;
  std::string where = header.file.empty() ? std::string("Liberty header") : header.file.string();

  // Split the multiplier from the prefixed unit
  size_t digits = 0;
  while (digits < unit.size() && std::isdigit(static_cast<unsigned char>(unit[digits]))) ++digits;
  std::string multiplier = unit.substr(0, digits);
  std::string suffix = unit.substr(digits);

  double scale = 0;
  if (multiplier == "1") scale = 1;
  else if (multiplier == "10") scale = 10;
  else if (multiplier == "100") scale = 100;

  double prefix = 0;
  if (suffix == "W") prefix = 1;
  else if (suffix == "mW") prefix = 1e-3;
  else if (suffix == "uW") prefix = 1e-6;
  else if (suffix == "nW") prefix = 1e-9;
  else if (suffix == "pW") prefix = 1e-12;

  if (scale == 0 || prefix == 0)
    fail_in(where, "leakage_power_unit \"" + unit + "\" is not one of 1, 10 or 100 times W, mW, uW, nW or pW");
  return scale * prefix;
}

KitHeader header_for_corner(const KitHeader& base, const Corner& corner) {
  std::string where = base.file.empty() ? std::string("Liberty header") : base.file.string();
  if (corner.name.empty()) fail_in(where, "a corner without a name cannot get a header");
  if (!std::isfinite(corner.vdd) || corner.vdd <= 0 || !std::isfinite(corner.temp))
    fail_in(where, "corner " + corner.name + " has no usable VDD and temperature");

  const OperatingConditions* model = nullptr;
  for (const auto& conditions : base.operating_conditions)
    if (conditions.name == base.default_operating_conditions) model = &conditions;
  if (!model)
    fail_in(where, "no operating_conditions named \"" + base.default_operating_conditions + "\"");

  KitHeader header = base;
  header.default_operating_conditions = corner.name;
  header.nom_voltage = corner.vdd;
  header.nom_temperature = corner.temp;
  header.operating_conditions = {
      OperatingConditions{corner.name, model->process, corner.temp, corner.vdd, model->tree_type}};

  // Move every supply rail to VDD and keep grounds at 0
  for (auto& [rail, voltage] : header.voltage_map) voltage = voltage != 0 ? corner.vdd : 0.0;
  return header;
}

double read_lef_area(const fs::path& lef, const std::string& macro) {
  std::vector<std::string> lines = split_lines(read_text(lef));
  std::string file = lef.string();

  // Find the macro
  size_t start = lines.size();
  for (size_t i = 0; i < lines.size(); ++i) {
    auto words = split_ws(lines[i]);
    if (words.size() >= 2 && words[0] == "MACRO" && words[1] == macro) {
      start = i;
      break;
    }
  }
  if (start == lines.size())
    fail_at(file, static_cast<int>(lines.size()), "end of file without MACRO " + macro);

  // Take its SIZE before END
  for (size_t i = start + 1; i < lines.size(); ++i) {
    auto words = split_ws(lines[i]);
    int line = static_cast<int>(i + 1);
    if (words.size() >= 2 && words[0] == "END" && words[1] == macro) break;
    if (words.empty() || words[0] != "SIZE") continue;
    if (words.size() != 5 || words[2] != "BY" || words[4] != ";")
      fail_at(file, line, "expected SIZE W BY H ; in MACRO " + macro);
    std::string context = file + ":" + std::to_string(line);
    double width = parse_double(words[1], context);
    double height = parse_double(words[3], context);
    if (width <= 0 || height <= 0) fail_at(file, line, "SIZE of MACRO " + macro + " is not positive");
    return width * height;
  }
  fail_at(file, static_cast<int>(start + 1), "MACRO " + macro + " has no SIZE");
}

std::string format_library(const LibraryEntry& library) {
  const KitHeader& header = library.header;
  if (library.name.empty()) throw Error("a Liberty library needs a name");
  double unit = leakage_unit_watts(header);

  // Check the rails that every pg_pin names
  for (const char* rail : {"VGND", "VNB", "VPB", "VPWR"}) {
    bool found = false;
    for (const auto& entry : header.voltage_map) found = found || entry.first == rail;
    if (!found) throw Error("library " + library.name + ": the voltage map has no " + rail);
  }
  const OperatingConditions* conditions = nullptr;
  for (const auto& entry : header.operating_conditions)
    if (entry.name == header.default_operating_conditions) conditions = &entry;
  if (!conditions)
    throw Error("library " + library.name + ": no operating_conditions named \"" +
                header.default_operating_conditions + "\"");

  std::ostringstream out;

  // Library attributes
  out << "library (" << quote(library.name, "library name") << ") {\n";
  for (const auto& line : library.comments) out << "  " << comment(line) << "\n";
  out << "  technology (\"cmos\");\n";
  out << "  delay_model : \"table_lookup\";\n";
  out << "  time_unit : " << quote(header.time_unit, "unit") << ";\n";
  out << "  voltage_unit : " << quote(header.voltage_unit, "unit") << ";\n";
  out << "  leakage_power_unit : " << quote(header.leakage_power_unit, "unit") << ";\n";
  out << "  current_unit : " << quote(header.current_unit, "unit") << ";\n";
  out << "  pulling_resistance_unit : " << quote(header.pulling_resistance_unit, "unit") << ";\n";
  out << "  capacitive_load_unit (" << format_float(header.capacitive_load_value) << ", "
      << quote(header.capacitive_load_unit, "unit") << ");\n";
  out << "  nom_process : " << format_float(header.nom_process) << ";\n";
  out << "  nom_temperature : " << format_float(header.nom_temperature) << ";\n";
  out << "  nom_voltage : " << format_float(header.nom_voltage) << ";\n";
  out << "  default_operating_conditions : " << quote(conditions->name, "condition name") << ";\n";
  for (const auto& entry : header.operating_conditions) {
    out << "  operating_conditions (" << quote(entry.name, "condition name") << ") {\n";
    out << "    process : " << format_float(entry.process) << ";\n";
    out << "    temperature : " << format_float(entry.temperature) << ";\n";
    out << "    voltage : " << format_float(entry.voltage) << ";\n";
    if (!entry.tree_type.empty()) out << "    tree_type : " << quote(entry.tree_type, "tree_type") << ";\n";
    out << "  }\n";
  }
  for (const auto& [rail, voltage] : header.voltage_map)
    out << "  voltage_map (" << quote(rail, "rail name") << ", " << format_float(voltage) << ");\n";

  std::set<std::string> cell_names;
  for (const auto& cell : library.cells) {
    std::string where = "library " + library.name + ", cell " + cell.name;
    if (cell.name.empty()) throw Error("library " + library.name + ": a cell has no name");
    if (!cell_names.insert(cell.name).second) throw Error(where + ": the cell is given twice");
    if (cell.states.empty()) throw Error(where + ": no leakage states");
    if (!std::isfinite(cell.area_um2) || cell.area_um2 <= 0)
      throw Error(where + ": area " + fmt::format("{}", cell.area_um2) + " is not a positive number");

    // Convert each state to the library unit as written
    std::vector<std::string> values;
    std::set<std::string> whens;
    double sum = 0;
    for (const auto& state : cell.states) {
      if (state.when.empty()) throw Error(where + ": a state has an empty when");
      if (!whens.insert(state.when).second) throw Error(where + ": state " + state.when + " is given twice");
      if (!std::isfinite(state.power_w) || state.power_w < 0)
        throw Error(where + ": state " + state.when + " has power " + fmt::format("{}", state.power_w) + " W");
      std::string text = fmt::format("{:.6e}", state.power_w / unit);
      values.push_back(text);
      sum += std::stod(text);
    }
    double mean = sum / static_cast<double>(cell.states.size());

    out << "  cell (" << quote(cell.name, "cell name") << ") {\n";
    for (const auto& line : cell.comments) out << "    " << comment(line) << "\n";
    out << "    area : " << format_float(cell.area_um2) << ";\n";
    out << "    cell_leakage_power : " << fmt::format("{:.6e}", mean) << ";\n";

    // Power and ground pins
    out << "    pg_pin (\"VGND\") {\n      pg_type : \"primary_ground\";\n      voltage_name : \"VGND\";\n    }\n";
    out << "    pg_pin (\"VNB\") {\n      pg_type : \"pwell\";\n      physical_connection : \"device_layer\";\n"
           "      voltage_name : \"VNB\";\n    }\n";
    out << "    pg_pin (\"VPB\") {\n      pg_type : \"nwell\";\n      physical_connection : \"device_layer\";\n"
           "      voltage_name : \"VPB\";\n    }\n";
    out << "    pg_pin (\"VPWR\") {\n      pg_type : \"primary_power\";\n      voltage_name : \"VPWR\";\n    }\n";

    for (size_t i = 0; i < cell.states.size(); ++i) {
      out << "    leakage_power () {\n";
      out << "      when : " << quote(cell.states[i].when, "when") << ";\n";
      out << "      related_pg_pin : \"VPWR\";\n";
      out << "      value : " << values[i] << ";\n";
      out << "    }\n";
    }

    // Signal pins
    for (const auto& input : cell.inputs) {
      out << "    pin (" << quote(input, "pin name") << ") {\n";
      out << "      direction : \"input\";\n";
      out << "      related_ground_pin : \"VGND\";\n";
      out << "      related_power_pin : \"VPWR\";\n";
      out << "    }\n";
    }
    for (const auto& output : cell.outputs) {
      if (output.function.empty()) throw Error(where + ": output " + output.pin + " has no function");
      out << "    pin (" << quote(output.pin, "pin name") << ") {\n";
      out << "      direction : \"output\";\n";
      out << "      function : " << quote("(" + output.function + ")", "function") << ";\n";
      out << "      related_ground_pin : \"VGND\";\n";
      out << "      related_power_pin : \"VPWR\";\n";
      out << "    }\n";
    }
    out << "  }\n";
  }
  out << "}\n";
  return out.str();
}

void write_library(const fs::path& file, const LibraryEntry& library) {
  std::string text = format_library(library);
  write_atomic(file, text);
}

}  // namespace omleak
