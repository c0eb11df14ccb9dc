// Structural Verilog of a mapped design
#include <cctype>
#include <set>

#include "design/detail.h"
#include "util/error.h"
#include "util/files.h"

namespace omleak::design {

namespace {

struct Token {
  std::string text;
  int line = 0;
  bool word = false;
};

std::vector<Token> tokens_of(const std::string& text, const std::string& file) {
  std::vector<Token> tokens;
  size_t at = 0;
  int line = 1;
  while (at < text.size()) {
    char c = text[at];
    if (c == '\n') {
      ++line;
      ++at;
      continue;
    }
    if (std::isspace(static_cast<unsigned char>(c))) {
      ++at;
      continue;
    }

    // Skip comments
    if (text.compare(at, 2, "//") == 0) {
      while (at < text.size() && text[at] != '\n') ++at;
      continue;
    }
    if (text.compare(at, 2, "/*") == 0) {
      size_t end = text.find("*/", at + 2);
      if (end == std::string::npos) fail_at(file, line, "comment is not closed");
      for (size_t i = at; i < end; ++i) line += text[i] == '\n';
      at = end + 2;
      continue;
    }
    if (text.compare(at, 2, "(*") == 0) fail_at(file, line, "attributes are not read; write the netlist with -noattr");

    // Escaped identifier, word, number or punctuation
    if (c == '\\') {
      size_t end = at + 1;
      while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end]))) ++end;
      tokens.push_back({text.substr(at + 1, end - at - 1), line, true});
      at = end;
      continue;
    }
    if (std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$' || c == '\'') {
      size_t end = at;
      while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_' ||
                                   text[end] == '$' || text[end] == '\''))
        ++end;
      tokens.push_back({text.substr(at, end - at), line, true});
      at = end;
      continue;
    }
    tokens.push_back({std::string(1, c), line, false});
    ++at;
  }
  return tokens;
}

class Parser {
 public:
  Parser(std::vector<Token> tokens, const std::string& file) : tokens_(std::move(tokens)), file_(file) {}

  Netlist parse() {
    Netlist netlist;
    netlist.file = file_;
    expect_word("module");
    netlist.top = name();
    skip_port_list();
    expect(";");

    while (!at_word("endmodule")) {
      if (done()) fail("endmodule expected at the end of the file");
      const Token& first = peek();
      if (at_word("input") || at_word("output") || at_word("wire")) {
        declaration(netlist);
      } else if (at_word("assign")) {
        assign(netlist);
      } else if (first.word) {
        instance(netlist);
      } else {
        fail("unexpected \"" + first.text + "\"");
      }
    }
    next();
    if (!done()) fail("text after endmodule");

    // Check that every net in use is declared
    for (const auto& instance : netlist.instances)
      for (const auto& [pin, net] : instance.pins)
        if (!is_constant(net) && !declared_.count(net))
          fail_at(file_, instance.line, "instance " + instance.name + " pin " + pin + " uses undeclared net " + net);
    return netlist;
  }

 private:
  static bool is_constant(const std::string& net) { return net == "1'b0" || net == "1'b1"; }

  bool done() const { return at_ >= tokens_.size(); }
  const Token& peek() const {
    static const Token end{"", 0, false};
    return done() ? end : tokens_[at_];
  }
  Token next() {
    if (done()) fail("the file ends early");
    return tokens_[at_++];
  }
  bool at_word(const std::string& word) const { return !done() && peek().word && peek().text == word; }
  bool at(const std::string& punct) const { return !done() && !peek().word && peek().text == punct; }

  [[noreturn]] void fail(const std::string& what) const {
    fail_at(file_, done() ? (tokens_.empty() ? 1 : tokens_.back().line) : peek().line, what);
  }

  void expect(const std::string& punct) {
    if (!at(punct)) fail("\"" + punct + "\" expected, found \"" + peek().text + "\"");
    next();
  }
  void expect_word(const std::string& word) {
    if (!at_word(word)) fail(word + " expected, found \"" + peek().text + "\"");
    next();
  }
  std::string name() {
    if (done() || !peek().word || std::isdigit(static_cast<unsigned char>(peek().text[0])))
      fail("a name expected, found \"" + peek().text + "\"");
    return next().text;
  }
  int number() {
    if (done() || !peek().word || !std::isdigit(static_cast<unsigned char>(peek().text[0])))
      fail("a number expected, found \"" + peek().text + "\"");
    std::string text = next().text;
    for (char c : text)
      if (!std::isdigit(static_cast<unsigned char>(c))) fail("a plain number expected, found \"" + text + "\"");
    return std::stoi(text);
  }

  void skip_port_list() {
    expect("(");
    while (!at(")")) {
      name();
      if (at(",")) next();
    }
    next();
  }

  // input [3:0] a, b;
  void declaration(Netlist& netlist) {
    std::string kind = next().text;
    int msb = 0, lsb = 0;
    bool bus = false;
    if (at("[")) {
      next();
      msb = number();
      expect(":");
      lsb = number();
      expect("]");
      bus = true;
    }
    for (;;) {
      std::string net = name();
      std::vector<std::string> bits;
      if (bus) {
        int step = msb >= lsb ? -1 : 1;
        for (int i = msb;; i += step) {
          bits.push_back(net + "[" + std::to_string(i) + "]");
          if (i == lsb) break;
        }
        widths_[net] = bits;
      } else {
        bits.push_back(net);
        widths_[net] = bits;
      }
      for (const auto& bit : bits) {
        declared_.insert(bit);
        if (kind == "input") netlist.inputs.push_back(bit);
        if (kind == "output") netlist.outputs.push_back(bit);
      }
      if (at(",")) {
        next();
        continue;
      }
      expect(";");
      return;
    }
  }

  // Bits of an expression, MSB first
  std::vector<std::string> bits() {
    if (at("{")) {
      next();
      std::vector<std::string> all;
      for (;;) {
        std::vector<std::string> part = bits();
        all.insert(all.end(), part.begin(), part.end());
        if (at(",")) {
          next();
          continue;
        }
        expect("}");
        return all;
      }
    }
    const Token& token = peek();
    if (token.word && std::isdigit(static_cast<unsigned char>(token.text[0]))) {
      // Sized constant such as 1'b0 or 2'h3
      std::string text = next().text;
      size_t tick = text.find('\'');
      if (tick == std::string::npos || tick + 2 > text.size()) fail("constant " + text + " has no size and base");
      int width = std::stoi(text.substr(0, tick));
      char base = static_cast<char>(std::tolower(static_cast<unsigned char>(text[tick + 1])));
      unsigned long value = 0;
      try {
        value = std::stoul(text.substr(tick + 2), nullptr, base == 'b' ? 2 : base == 'h' ? 16 : base == 'd' ? 10 : 0);
      } catch (const std::exception&) {
        fail("constant " + text + " cannot be read");
      }
      if (base != 'b' && base != 'h' && base != 'd') fail("constant " + text + " has an unknown base");
      std::vector<std::string> result;
      for (int i = width - 1; i >= 0; --i) result.push_back((value >> i) & 1 ? "1'b1" : "1'b0");
      return result;
    }
    std::string net = name();
    if (at("[")) {
      next();
      int index = number();
      expect("]");
      std::string bit = net + "[" + std::to_string(index) + "]";
      if (!declared_.count(bit)) fail("net " + bit + " is not declared");
      return {bit};
    }
    auto found = widths_.find(net);
    if (found == widths_.end()) fail("net " + net + " is not declared");
    return found->second;
  }

  void assign(Netlist& netlist) {
    int line = next().line;
    std::vector<std::string> left = bits();
    expect("=");
    std::vector<std::string> right = bits();
    expect(";");
    if (left.size() != right.size())
      fail_at(file_, line, "assign of " + std::to_string(right.size()) + " bits to " + std::to_string(left.size()));
    for (size_t i = 0; i < left.size(); ++i) {
      if (left[i] == "1'b0" || left[i] == "1'b1") fail_at(file_, line, "assign to a constant");
      if (!netlist.alias.emplace(left[i], right[i]).second) fail_at(file_, line, "net " + left[i] + " is assigned twice");
    }
  }

  // CELL NAME ( .PIN(bit), ... );
  void instance(Netlist& netlist) {
    Instance instance;
    instance.line = peek().line;
    instance.cell = name();
    instance.name = name();
    expect("(");
    std::set<std::string> seen;
    while (!at(")")) {
      expect(".");
      std::string pin = name();
      expect("(");
      std::vector<std::string> net = bits();
      expect(")");
      if (net.size() != 1) fail("pin " + pin + " of " + instance.name + " is connected to " + std::to_string(net.size()) + " bits");
      if (!seen.insert(pin).second) fail("pin " + pin + " of " + instance.name + " is connected twice");
      instance.pins.push_back({pin, net.front()});
      if (at(",")) next();
    }
    next();
    expect(";");
    netlist.instances.push_back(instance);
  }

  std::vector<Token> tokens_;
  const std::string& file_;
  size_t at_ = 0;
  std::set<std::string> declared_;
  std::map<std::string, std::vector<std::string>> widths_;
};

}  // namespace

Netlist parse_netlist(const std::string& text, const std::string& file) {
  return Parser(tokens_of(text, file), file).parse();
}

std::string resolve(const Netlist& netlist, const std::string& net) {
  std::string current = net;
  for (size_t steps = 0; steps <= netlist.alias.size(); ++steps) {
    auto found = netlist.alias.find(current);
    if (found == netlist.alias.end()) return current;
    current = found->second;
  }
  fail_in(netlist.file, "assigns of net " + net + " form a loop");
}

}  // namespace omleak::design
