// Cell netlists, states and functions
#include "netlist/netlist.h"

#include <algorithm>
#include <cctype>
#include <set>

#include "util/error.h"
#include "util/files.h"
#include "util/spice.h"

namespace omleak {

namespace {

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

bool is_keyword(const std::vector<std::string>& words, const char* keyword) {
  return !words.empty() && lower(words[0]) == keyword;
}

// Gate net of a transistor statement, or "" for any other statement
std::string gate_of(const std::vector<std::string>& words) {
  if (words.empty()) return "";
  char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(words[0][0])));
  if (kind == 'm') return words.size() >= 6 ? words[2] : "";
  if (kind != 'x') return "";

  // Nodes run up to the model name, the last word before the parameters
  size_t model = 0;
  for (size_t i = 1; i < words.size() && words[i].find('=') == std::string::npos; ++i) model = i;
  if (model != 5) return "";
  std::string name = lower(words[model]);
  bool transistor = name.find("nfet") != std::string::npos || name.find("pfet") != std::string::npos;
  return transistor ? words[2] : "";
}

}  // namespace

Subckt read_subckt(const fs::path& file, const std::string& name) {
  std::vector<Statement> statements = read_statements(file);
  const std::string wanted = lower(name);

  // Find the definition
  size_t start = statements.size();
  for (size_t i = 0; i < statements.size(); ++i) {
    std::vector<std::string> words = statement_words(statements[i].text);
    if (!is_keyword(words, ".subckt") || words.size() < 2 || lower(words[1]) != wanted) continue;
    if (start != statements.size())
      fail_at(file.string(), statements[i].line,
              ".subckt " + name + " is defined again (first on line " + std::to_string(statements[start].line) + ")");
    start = i;
  }
  if (start == statements.size()) {
    int last = static_cast<int>(split_lines(read_text(file)).size());
    fail_at(file.string(), std::max(1, last), "reached the end of the file without finding .subckt " + name);
  }

  // Read the ports, skipping parameters
  Subckt subckt;
  subckt.file = file;
  subckt.line = statements[start].line;
  std::vector<std::string> words = statement_words(statements[start].text);
  subckt.name = words[1];
  for (size_t i = 2; i < words.size(); ++i) {
    if (lower(words[i]) == "params:" || words[i].find('=') != std::string::npos) continue;
    subckt.ports.push_back(words[i]);
  }

  // Require .ends before the next definition, and collect the internal gate nets
  auto is_port = [&](const std::string& net) {
    for (const auto& port : subckt.ports)
      if (lower(port) == lower(net)) return true;
    return false;
  };
  for (size_t i = start + 1; i < statements.size(); ++i) {
    std::vector<std::string> body = statement_words(statements[i].text);
    if (is_keyword(body, ".ends")) return subckt;
    std::string gate = gate_of(body);
    if (!gate.empty()) ++subckt.transistors;
    if (!gate.empty() && !is_port(gate) &&
        std::find(subckt.gate_nets.begin(), subckt.gate_nets.end(), lower(gate)) == subckt.gate_nets.end())
      subckt.gate_nets.push_back(lower(gate));
    if (is_keyword(body, ".end"))
      fail_at(file.string(), subckt.line,
              ".subckt " + subckt.name + " has no .ends before the .end on line " + std::to_string(statements[i].line));
    if (is_keyword(body, ".subckt"))
      fail_at(file.string(), subckt.line,
              ".subckt " + subckt.name + " has no .ends before the .subckt on line " +
                  std::to_string(statements[i].line));
  }
  fail_at(file.string(), subckt.line, ".subckt " + subckt.name + " has no .ends before the end of the file");
}

const char* role_name(Role role) {
  switch (role) {
    case Role::input: return "input";
    case Role::output: return "output";
    case Role::power: return "power";
    case Role::ground: return "ground";
    case Role::nwell: return "nwell";
    case Role::pwell: return "pwell";
  }
  return "unknown";
}

struct BoolExpr::Node {
  enum class Kind { constant, variable, negate, conjunction, disjunction, exclusive };
  Kind kind = Kind::constant;
  bool value = false;
  std::string name;
  std::shared_ptr<const Node> left, right;
};

namespace {

using Node = BoolExpr::Node;
using NodePtr = std::shared_ptr<const Node>;

NodePtr make(Node::Kind kind, NodePtr left, NodePtr right = nullptr) {
  auto node = std::make_shared<Node>();
  node->kind = kind;
  node->left = std::move(left);
  node->right = std::move(right);
  return node;
}

bool starts_name(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool continues_name(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

// Precedence, tightest first: ! and ', then ^, then & * and juxtaposition, then | +
class Parser {
 public:
  explicit Parser(const std::string& text) : text_(text) {}

  NodePtr parse() {
    NodePtr root = disjunction();
    skip_space();
    if (at_ < text_.size()) fail("unexpected '" + std::string(1, text_[at_]) + "'");
    return root;
  }

 private:
  NodePtr disjunction() {
    NodePtr left = conjunction();
    while (peek() == '|' || peek() == '+') {
      ++at_;
      left = make(Node::Kind::disjunction, left, conjunction());
    }
    return left;
  }

  NodePtr conjunction() {
    NodePtr left = exclusive();
    for (;;) {
      char next = peek();
      if (next == '&' || next == '*') {
        ++at_;
      } else if (!(next == '!' || next == '(' || starts_name(next) || next == '0' || next == '1')) {
        break;
      }
      left = make(Node::Kind::conjunction, left, exclusive());
    }
    return left;
  }

  NodePtr exclusive() {
    NodePtr left = unary();
    while (peek() == '^') {
      ++at_;
      left = make(Node::Kind::exclusive, left, unary());
    }
    return left;
  }

  NodePtr unary() {
    if (peek() == '!') {
      ++at_;
      return make(Node::Kind::negate, unary());
    }
    NodePtr operand = primary();
    while (peek() == '\'') {
      ++at_;
      operand = make(Node::Kind::negate, operand);
    }
    return operand;
  }

  NodePtr primary() {
    char next = peek();
    if (next == '(') {
      size_t open = at_++;
      NodePtr inner = disjunction();
      if (peek() != ')') fail("no ')' for the '(' at position " + std::to_string(open + 1));
      ++at_;
      return inner;
    }
    if (next == '0' || next == '1') {
      if (at_ + 1 < text_.size() && continues_name(text_[at_ + 1])) fail("a name must not start with a digit");
      auto node = std::make_shared<Node>();
      node->kind = Node::Kind::constant;
      node->value = next == '1';
      ++at_;
      return node;
    }
    if (starts_name(next)) {
      size_t begin = at_;
      while (at_ < text_.size() && continues_name(text_[at_])) ++at_;
      auto node = std::make_shared<Node>();
      node->kind = Node::Kind::variable;
      node->name = text_.substr(begin, at_ - begin);
      return node;
    }
    if (at_ >= text_.size()) fail("expected a pin, 0, 1, ! or ( at the end");
    fail("expected a pin, 0, 1, ! or ( but found '" + std::string(1, next) + "'");
  }

  char peek() {
    skip_space();
    return at_ < text_.size() ? text_[at_] : '\0';
  }

  void skip_space() {
    while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
  }

  [[noreturn]] void fail(const std::string& what) const {
    throw Error("function \"" + text_ + "\", position " + std::to_string(at_ + 1) + ": " + what);
  }

  const std::string& text_;
  size_t at_ = 0;
};

bool evaluate(const Node& node, const std::map<std::string, bool>& values) {
  switch (node.kind) {
    case Node::Kind::constant: return node.value;
    case Node::Kind::variable: {
      auto found = values.find(node.name);
      if (found == values.end()) throw Error("function uses " + node.name + ", which has no value");
      return found->second;
    }
    case Node::Kind::negate: return !evaluate(*node.left, values);
    case Node::Kind::conjunction: return evaluate(*node.left, values) && evaluate(*node.right, values);
    case Node::Kind::disjunction: return evaluate(*node.left, values) || evaluate(*node.right, values);
    case Node::Kind::exclusive: return evaluate(*node.left, values) != evaluate(*node.right, values);
  }
  return false;
}

void collect(const Node& node, std::set<std::string>& names) {
  if (node.kind == Node::Kind::variable) names.insert(node.name);
  if (node.left) collect(*node.left, names);
  if (node.right) collect(*node.right, names);
}

}  // namespace

BoolExpr BoolExpr::parse(const std::string& text) {
  if (trim(text).empty()) throw Error("function \"" + text + "\" is empty");
  BoolExpr expression;
  expression.root_ = Parser(text).parse();
  return expression;
}

bool BoolExpr::eval(const std::map<std::string, bool>& values) const {
  if (!root_) throw Error("function was never parsed");
  return evaluate(*root_, values);
}

std::vector<std::string> BoolExpr::variables() const {
  std::set<std::string> names;
  if (root_) collect(*root_, names);
  return {names.begin(), names.end()};
}

std::vector<State> enumerate_states(const std::vector<std::string>& inputs,
                                    const std::vector<OutputPin>& outputs,
                                    const std::vector<BoolExpr>& functions) {
  if (functions.size() != outputs.size())
    throw Error("states: " + std::to_string(outputs.size()) + " outputs but " + std::to_string(functions.size()) +
                " functions");
  if (inputs.size() > 20) throw Error("states: " + std::to_string(inputs.size()) + " inputs are too many");

  const size_t count = inputs.size();
  std::vector<State> states;
  for (int index = 0; index < (1 << count); ++index) {
    State state;
    state.index = index;
    std::map<std::string, bool> values;
    for (size_t k = 0; k < count; ++k) {
      bool high = (index >> (count - 1 - k)) & 1;
      state.inputs.push_back(high);
      values[inputs[k]] = high;
      if (k > 0) state.when += "&";
      state.when += (high ? "" : "!") + inputs[k];
    }
    for (const BoolExpr& function : functions) state.outputs.push_back(function.eval(values));
    states.push_back(state);
  }
  return states;
}

Cell bind_cell(const CellSpec& spec, const Subckt& subckt) {
  const std::string file = subckt.file.string();
  auto fail = [&](const std::string& what) { fail_at(file, subckt.line, "cell " + spec.name + ": " + what); };

  // Name the roles of the pins
  static const std::map<std::string, Role> supplies = {
      {"VPWR", Role::power}, {"VGND", Role::ground}, {"VPB", Role::nwell}, {"VNB", Role::pwell}};
  std::map<std::string, Role> role_of = supplies;
  for (const std::string& pin : spec.inputs)
    if (!role_of.emplace(pin, Role::input).second) fail("input " + pin + " clashes with another pin or supply");
  for (const OutputPin& output : spec.outputs)
    if (!role_of.emplace(output.pin, Role::output).second)
      fail("output " + output.pin + " clashes with another pin or supply");

  // Give every port a role
  Cell cell;
  cell.spec = spec;
  cell.subckt = subckt;
  std::set<std::string> ports;
  for (const std::string& port : subckt.ports) {
    if (!ports.insert(port).second) fail("port " + port + " appears twice on the .subckt line");
    auto found = role_of.find(port);
    if (found == role_of.end())
      fail("port " + port + " has no role: it is no supply (VPWR VGND VPB VNB) and no pin of the cell");
    cell.roles.push_back(found->second);
  }

  // Require every pin and supply on the .subckt line
  for (const auto& [pin, role] : role_of)
    if (!ports.count(pin))
      fail(std::string(role_name(role)) + " " + pin + " is not a port of .subckt " + subckt.name);

  // Parse the functions over the inputs
  std::set<std::string> inputs(spec.inputs.begin(), spec.inputs.end());
  for (const OutputPin& output : spec.outputs) {
    BoolExpr function;
    try {
      function = BoolExpr::parse(output.function);
    } catch (const Error& error) {
      fail("output " + output.pin + ": " + error.what());
    }
    for (const std::string& name : function.variables())
      if (!inputs.count(name)) fail("function of " + output.pin + " uses " + name + ", which is not an input");
    cell.functions.push_back(function);
  }

  cell.states = enumerate_states(spec.inputs, spec.outputs, cell.functions);
  return cell;
}

fs::path record_copy(const Config& config, const CellSpec& spec) {
  if (!config.extract) fail_in(config.file.string(), "cell " + spec.name + " has a layout but there is no [extract]");
  return config.extract->folder / spec.name / "record.spice";
}

const std::string& class_cell(const CellSpec& spec) { return spec.twin_of.empty() ? spec.name : spec.twin_of; }

std::vector<Cell> load_cells(const Config& config, bool record_only) {
  std::vector<Cell> cells;
  for (const CellSpec& spec : config.cells) {
    if (spec.extracted.empty() || record_only) {
      CellSpec plain = spec;
      plain.layout.clear();
      plain.extracted.clear();
      const fs::path& file = spec.kit ? config.kit.cells_spice : spec.netlist;
      cells.push_back(bind_cell(plain, read_subckt(file, spec.name)));
      continue;
    }

    // Read the extracted view, then place the netlist of record beside it
    if (!fs::is_regular_file(spec.extracted))
      fail_in(config.file.string(), "the extracted view of " + spec.name + " does not exist: " +
                                        spec.extracted.string() + " (run omleak extract)");
    cells.push_back(bind_cell(spec, read_subckt(spec.extracted, spec.name)));
    CellSpec twin = spec;
    twin.name = spec.name + "__record";
    twin.twin_of = spec.name;
    twin.kit = false;
    twin.layout.clear();
    twin.extracted.clear();
    twin.verilog.clear();
    twin.netlist = record_copy(config, spec);
    if (!fs::is_regular_file(twin.netlist))
      fail_in(config.file.string(), "the renamed netlist of record of " + spec.name + " does not exist: " +
                                        twin.netlist.string() + " (run omleak extract)");
    cells.push_back(bind_cell(twin, read_subckt(twin.netlist, twin.name)));
  }
  return cells;
}

}  // namespace omleak
