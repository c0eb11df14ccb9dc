// Liberty cell reader
#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <set>

#include "util/error.h"
#include "util/files.h"
#include "verify/detail.h"

namespace omleak::verify {

namespace {

enum class TokenKind { word, string, punct, comment, end };

struct Token {
  TokenKind kind = TokenKind::end;
  std::string text;
  int line = 0;
};

// Liberty tokens
class Lexer {
 public:
  Lexer(const std::string& text, const std::string& file) : text_(text), file_(file) {}

  std::vector<Token> run() {
    std::vector<Token> tokens;
    while (true) {
      skip_space();
      if (at_ >= text_.size()) break;
      char c = text_[at_];
      if (c == '/' && peek(1) == '*') {
        tokens.push_back(comment());
      } else if (c == '"') {
        tokens.push_back(quoted());
      } else if (std::string("(){}:;,").find(c) != std::string::npos) {
        tokens.push_back({TokenKind::punct, std::string(1, c), line_});
        ++at_;
      } else {
        tokens.push_back(word());
      }
    }
    tokens.push_back({TokenKind::end, "", line_});
    return tokens;
  }

 private:
  char peek(size_t ahead) const {
    return at_ + ahead < text_.size() ? text_[at_ + ahead] : '\0';
  }

  // Skip blanks and backslash line continuations
  void skip_space() {
    while (at_ < text_.size()) {
      char c = text_[at_];
      if (c == '\n') {
        ++line_;
        ++at_;
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++at_;
      } else if (c == '\\') {
        size_t next = at_ + 1;
        while (next < text_.size() && (text_[next] == ' ' || text_[next] == '\t' || text_[next] == '\r'))
          ++next;
        if (next < text_.size() && text_[next] == '\n') {
          at_ = next;
        } else {
          fail_at(file_, line_, "stray backslash");
        }
      } else {
        break;
      }
    }
  }

  Token comment() {
    int start = line_;
    size_t close = text_.find("*/", at_ + 2);
    if (close == std::string::npos) fail_at(file_, start, "unterminated comment");
    std::string body = text_.substr(at_ + 2, close - at_ - 2);
    line_ += static_cast<int>(std::count(body.begin(), body.end(), '\n'));
    at_ = close + 2;
    return {TokenKind::comment, trim(body), start};
  }

  Token quoted() {
    int start = line_;
    std::string body;
    ++at_;
    while (true) {
      if (at_ >= text_.size()) fail_at(file_, start, "unterminated string");
      char c = text_[at_];
      if (c == '"') break;
      if (c == '\n') fail_at(file_, start, "string runs past the end of its line");
      body += c;
      ++at_;
    }
    ++at_;
    return {TokenKind::string, body, start};
  }

  Token word() {
    int start = line_;
    size_t begin = at_;
    while (at_ < text_.size()) {
      char c = text_[at_];
      if (std::isspace(static_cast<unsigned char>(c)) || c == '"' ||
          std::string("(){}:;,").find(c) != std::string::npos)
        break;
      if (c == '/' && peek(1) == '*') break;
      ++at_;
    }
    return {TokenKind::word, text_.substr(begin, at_ - begin), start};
  }

  const std::string& text_;
  const std::string& file_;
  size_t at_ = 0;
  int line_ = 1;
};

struct Attribute {
  std::string name;
  std::string value;
  int line = 0;
};

struct Comment {
  std::string text;
  int line = 0;
};

struct Group {
  std::string name;
  std::vector<std::string> args;
  int line = 0;
  std::vector<Attribute> attributes;
  std::vector<Group> groups;
  std::vector<Comment> comments;
};

// Generic Liberty statements
class Parser {
 public:
  Parser(std::vector<Token> tokens, const std::string& file)
      : tokens_(std::move(tokens)), file_(file) {}

  Group library() {
    Group top;
    statements(top, true);
    const Group* found = nullptr;
    for (const auto& group : top.groups) {
      if (group.name != "library") fail_at(file_, group.line, "unexpected top-level group " + group.name);
      if (found) fail_at(file_, group.line, "a second library group");
      found = &group;
    }
    if (!found) fail_in(file_, "holds no library group");

    // Comments just ahead of the library group belong to it as well
    Group library = *found;
    std::vector<Comment> comments;
    for (const auto& comment : top.comments)
      if (comment.line < library.line) comments.push_back(comment);
    library.comments.insert(library.comments.begin(), comments.begin(), comments.end());
    return library;
  }

 private:
  const Token& peek() const { return tokens_[at_]; }
  const Token& take() { return tokens_[at_ < tokens_.size() - 1 ? at_++ : at_]; }

  bool is_punct(const Token& token, char c) const {
    return token.kind == TokenKind::punct && token.text.size() == 1 && token.text[0] == c;
  }

  void statements(Group& group, bool top) {
    while (true) {
      const Token& token = peek();
      if (token.kind == TokenKind::end) {
        if (!top) fail_at(file_, group.line, "group " + group.name + " is not closed");
        return;
      }
      if (is_punct(token, '}')) {
        if (top) fail_at(file_, token.line, "unmatched }");
        take();
        return;
      }
      if (token.kind == TokenKind::comment) {
        group.comments.push_back({token.text, token.line});
        take();
        continue;
      }
      if (is_punct(token, ';')) {
        take();
        continue;
      }
      if (token.kind != TokenKind::word) fail_at(file_, token.line, "unexpected \"" + token.text + "\"");
      statement(group);
    }
  }

  void statement(Group& group) {
    Token name = take();
    const Token& next = peek();

    // Simple attribute: name : value ;
    if (is_punct(next, ':')) {
      take();
      std::vector<std::string> words;
      while (true) {
        const Token& token = peek();
        if (token.kind == TokenKind::word || token.kind == TokenKind::string) {
          if (!words.empty() && token.line != name.line) break;
          words.push_back(token.text);
          take();
        } else {
          break;
        }
      }
      if (words.empty()) fail_at(file_, name.line, name.text + " has no value");
      if (is_punct(peek(), ';')) take();
      std::string value = words[0];
      for (size_t i = 1; i < words.size(); ++i) value += " " + words[i];
      group.attributes.push_back({name.text, value, name.line});
      return;
    }

    // Group or complex attribute: name ( args ) { ... } or name ( args ) ;
    if (!is_punct(next, '(')) fail_at(file_, name.line, "expected : or ( after " + name.text);
    take();
    std::vector<std::string> args;
    bool expect_arg = true;
    while (true) {
      const Token& token = peek();
      if (is_punct(token, ')')) {
        take();
        break;
      }
      if (token.kind == TokenKind::end) fail_at(file_, name.line, name.text + " ( is not closed");
      if (token.kind == TokenKind::comment) {
        take();
        continue;
      }
      if (is_punct(token, ',')) {
        if (expect_arg) fail_at(file_, token.line, "empty argument of " + name.text);
        expect_arg = true;
        take();
        continue;
      }
      if (token.kind != TokenKind::word && token.kind != TokenKind::string)
        fail_at(file_, token.line, "unexpected \"" + token.text + "\" in " + name.text + " (...)");
      if (!expect_arg) fail_at(file_, token.line, "missing comma in " + name.text + " (...)");
      args.push_back(token.text);
      expect_arg = false;
      take();
    }
    if (is_punct(peek(), '{')) {
      take();
      Group child;
      child.name = name.text;
      child.args = args;
      child.line = name.line;
      statements(child, false);
      group.groups.push_back(std::move(child));
      return;
    }
    if (is_punct(peek(), ';')) take();
    std::string value;
    for (size_t i = 0; i < args.size(); ++i) value += (i ? ", " : "") + args[i];
    group.attributes.push_back({name.text, value, name.line});
  }

  std::vector<Token> tokens_;
  const std::string& file_;
  size_t at_ = 0;
};

const Attribute* find_attribute(const Group& group, const std::string& name,
                                const std::string& file) {
  const Attribute* found = nullptr;
  for (const auto& attribute : group.attributes) {
    if (attribute.name != name) continue;
    if (found) fail_at(file, attribute.line, name + " is given twice in " + group.name);
    found = &attribute;
  }
  return found;
}

double value_of(const Attribute& attribute, const std::string& file) {
  try {
    return parse_double(attribute.value, attribute.name);
  } catch (const Error& error) {
    fail_at(file, attribute.line, error.what());
  }
}

std::vector<double> numbers_after(const std::string& text, const std::string& file, int line) {
  std::vector<double> values;
  for (const auto& word : split_ws(text)) {
    try {
      values.push_back(parse_double(word, "sample list"));
    } catch (const Error& error) {
      fail_at(file, line, error.what());
    }
  }
  if (values.size() < 2) fail_at(file, line, "a sample list needs at least two values");
  std::vector<double> sorted = values;
  std::sort(sorted.begin(), sorted.end());
  if (std::adjacent_find(sorted.begin(), sorted.end()) != sorted.end())
    fail_at(file, line, "a sample list repeats a value");
  return sorted;
}

bool starts_with(const std::string& text, const std::string& prefix) {
  return text.compare(0, prefix.size(), prefix) == 0;
}

// Grid comments ahead of the first cell
void read_comments(const Group& library, LibText& result) {
  int first_cell = 0;
  for (const auto& group : library.groups)
    if (group.name == "cell" && (first_cell == 0 || group.line < first_cell)) first_cell = group.line;

  std::optional<std::vector<double>> temps, vdds;
  for (const auto& comment : library.comments) {
    if (first_cell && comment.line > first_cell) continue;
    const std::string& text = comment.text;
    if (starts_with(text, "omleak section:")) {
      result.section = trim(text.substr(15));
      if (result.section.empty()) fail_at(result.file, comment.line, "omleak section names nothing");
    } else if (starts_with(text, "omleak sample temps_c:")) {
      if (temps) fail_at(result.file, comment.line, "omleak sample temps_c is given twice");
      temps = numbers_after(text.substr(22), result.file, comment.line);
    } else if (starts_with(text, "omleak sample vdds:")) {
      if (vdds) fail_at(result.file, comment.line, "omleak sample vdds is given twice");
      vdds = numbers_after(text.substr(19), result.file, comment.line);
    } else if (starts_with(text, "omleak sample")) {
      fail_at(result.file, comment.line, "unknown sample comment: " + text);
    }
  }
  if (temps.has_value() != vdds.has_value())
    fail_in(result.file, "gives one of omleak sample temps_c and vdds without the other");
  if (temps) result.grid = SampleGrid{*temps, *vdds};
}

LibCell read_cell(const Group& group, const std::string& file) {
  LibCell cell;
  if (group.args.size() != 1) fail_at(file, group.line, "cell group needs exactly one name");
  cell.name = group.args[0];
  cell.line = group.line;

  // Read pins
  for (const auto& child : group.groups) {
    if (child.name != "pin") continue;
    if (child.args.empty()) fail_at(file, child.line, "pin group names no pin");
    const Attribute* direction = find_attribute(child, "direction", file);
    if (!direction) fail_at(file, child.line, "pin has no direction");
    if (direction->value != "input" && direction->value != "output")
      fail_at(file, direction->line, "direction " + direction->value + " is not input or output");
    const Attribute* function = find_attribute(child, "function", file);
    if (direction->value == "output" && !function)
      fail_at(file, child.line, "output pin has no function");
    for (const auto& name : child.args) {
      for (const auto& pin : cell.pins)
        if (pin.name == name) fail_at(file, child.line, "pin " + name + " is given twice");
      cell.pins.push_back({name, direction->value, function ? function->value : "", child.line});
    }
  }
  std::vector<std::string> inputs = cell.inputs();
  if (inputs.empty()) fail_at(file, cell.line, "cell " + cell.name + " has no input pin");
  bool has_output = false;
  for (const auto& pin : cell.pins) has_output = has_output || pin.direction == "output";
  if (!has_output) fail_at(file, cell.line, "cell " + cell.name + " has no output pin");

  // Read states
  std::map<std::vector<int>, int> seen;
  for (const auto& child : group.groups) {
    if (child.name != "leakage_power") continue;
    const Attribute* when = find_attribute(child, "when", file);
    if (!when) fail_at(file, child.line, "leakage_power has no when");
    const Attribute* pg_pin = find_attribute(child, "related_pg_pin", file);
    if (!pg_pin) fail_at(file, child.line, "leakage_power has no related_pg_pin");
    if (pg_pin->value != "VPWR")
      fail_at(file, pg_pin->line, "related_pg_pin is " + pg_pin->value + ", not VPWR");
    const Attribute* value = find_attribute(child, "value", file);
    if (!value) fail_at(file, child.line, "leakage_power has no value");

    LibState state;
    state.when = when->value;
    state.line = child.line;
    state.levels = parse_when(state.when, inputs, file, when->line);
    state.value = value_of(*value, file);
    auto [entry, added] = seen.emplace(state.levels, child.line);
    if (!added)
      fail_at(file, child.line, "when \"" + state.when + "\" repeats the state of line " +
                                    std::to_string(entry->second));
    cell.states.push_back(state);
  }
  if (cell.states.empty()) fail_at(file, cell.line, "cell " + cell.name + " has no leakage_power group");
  size_t minterms = size_t{1} << inputs.size();
  if (cell.states.size() != minterms)
    fail_at(file, cell.line, "cell " + cell.name + " gives " + std::to_string(cell.states.size()) +
                                 " of its " + std::to_string(minterms) + " states");

  // Read the mean over states
  const Attribute* mean = find_attribute(group, "cell_leakage_power", file);
  if (!mean) fail_at(file, cell.line, "cell " + cell.name + " has no cell_leakage_power");
  cell.cell_leakage = value_of(*mean, file);
  cell.cell_leakage_line = mean->line;
  return cell;
}

bool is_name_start(char c) {
  return std::isalpha(static_cast<unsigned char>(c)) || c == '_';
}

bool is_name_char(char c) {
  return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']' || c == '.';
}

// Liberty function: inversion binds tightest, then XOR, then AND, then OR
class Evaluator {
 public:
  Evaluator(const std::string& text, const std::vector<std::string>& inputs,
            const std::vector<int>& levels, const std::string& file, int line)
      : text_(text), inputs_(inputs), levels_(levels), file_(file), line_(line) {}

  bool run() {
    bool value = either();
    skip();
    if (at_ != text_.size()) garbled("unexpected \"" + text_.substr(at_, 1) + "\"");
    return value;
  }

 private:
  void skip() {
    while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
  }

  char next() {
    skip();
    return at_ < text_.size() ? text_[at_] : '\0';
  }

  [[noreturn]] void garbled(const std::string& what) {
    fail_at(file_, line_, "function \"" + text_ + "\": " + what);
  }

  bool either() {
    bool value = both();
    while (next() == '|' || next() == '+') {
      ++at_;
      bool right = both();
      value = value || right;
    }
    return value;
  }

  // AND: &, * or two terms side by side
  bool both() {
    bool value = exclusive();
    while (true) {
      char c = next();
      if (c == '&' || c == '*') {
        ++at_;
      } else if (!(c == '!' || c == '(' || c == '0' || c == '1' || is_name_start(c))) {
        break;
      }
      bool right = exclusive();
      value = value && right;
    }
    return value;
  }

  bool exclusive() {
    bool value = unary();
    while (next() == '^') {
      ++at_;
      bool right = unary();
      value = value != right;
    }
    return value;
  }

  bool unary() {
    char c = next();
    if (c == '!') {
      ++at_;
      return !unary();
    }
    bool value = primary();
    while (next() == '\'') {
      ++at_;
      value = !value;
    }
    return value;
  }

  bool primary() {
    char c = next();
    if (c == '(') {
      ++at_;
      bool value = either();
      if (next() != ')') garbled("missing )");
      ++at_;
      return value;
    }
    if (c == '0' || c == '1') {
      ++at_;
      return c == '1';
    }
    if (!is_name_start(c)) garbled(c ? "unexpected \"" + std::string(1, c) + "\"" : "ends early");
    size_t begin = at_;
    while (at_ < text_.size() && is_name_char(text_[at_])) ++at_;
    std::string name = text_.substr(begin, at_ - begin);
    for (size_t i = 0; i < inputs_.size(); ++i)
      if (inputs_[i] == name) return levels_[i] != 0;
    garbled(name + " is not an input pin");
  }

  const std::string& text_;
  const std::vector<std::string>& inputs_;
  const std::vector<int>& levels_;
  const std::string& file_;
  int line_;
  size_t at_ = 0;
};

}  // namespace

std::vector<std::string> LibCell::inputs() const {
  std::vector<std::string> names;
  for (const auto& pin : pins)
    if (pin.direction == "input") names.push_back(pin.name);
  return names;
}

LibText parse_library(const std::string& text, const std::string& file) {
  Group library = Parser(Lexer(text, file).run(), file).library();
  LibText result;
  result.file = file;
  read_comments(library, result);

  std::set<std::string> names;
  for (const auto& group : library.groups) {
    if (group.name != "cell") continue;
    LibCell cell = read_cell(group, file);
    if (!names.insert(cell.name).second) fail_at(file, cell.line, "cell " + cell.name + " is given twice");
    result.cells.push_back(std::move(cell));
  }
  if (result.cells.empty()) fail_in(file, "holds no cell group");
  return result;
}

std::vector<int> parse_when(const std::string& when, const std::vector<std::string>& inputs,
                            const std::string& file, int line) {
  std::vector<int> levels(inputs.size(), -1);
  std::string text = trim(when);
  if (text.empty()) fail_at(file, line, "when is empty");

  size_t start = 0;
  while (start <= text.size()) {
    size_t end = text.find('&', start);
    if (end == std::string::npos) end = text.size();
    std::string term = trim(text.substr(start, end - start));
    int level = 1;
    if (!term.empty() && term[0] == '!') {
      level = 0;
      term = trim(term.substr(1));
    }
    if (term.empty() || !is_name_start(term[0]) ||
        !std::all_of(term.begin(), term.end(), is_name_char))
      fail_at(file, line, "when \"" + when + "\" is not a minterm such as !A&B");
    auto found = std::find(inputs.begin(), inputs.end(), term);
    if (found == inputs.end()) fail_at(file, line, "when \"" + when + "\" names " + term + ", which is not an input");
    size_t index = static_cast<size_t>(found - inputs.begin());
    if (levels[index] != -1) fail_at(file, line, "when \"" + when + "\" names " + term + " twice");
    levels[index] = level;
    start = end + 1;
  }

  // Check that every input is named
  std::string missing;
  for (size_t i = 0; i < inputs.size(); ++i)
    if (levels[i] == -1) missing += (missing.empty() ? "" : " ") + inputs[i];
  if (!missing.empty()) fail_at(file, line, "when \"" + when + "\" leaves out " + missing);
  return levels;
}

bool evaluate_function(const std::string& function, const std::vector<std::string>& inputs,
                       const std::vector<int>& levels, const std::string& file, int line) {
  if (inputs.size() != levels.size()) fail_at(file, line, "levels do not match the inputs");
  return Evaluator(function, inputs, levels, file, line).run();
}

}  // namespace omleak::verify
