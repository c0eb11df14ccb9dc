// Leakage groups of selected Liberty cells
#include <algorithm>
#include <cctype>

#include "calibrate/detail.h"
#include "util/error.h"
#include "util/files.h"

namespace omleak::calibrate {

namespace {

struct Token {
  enum Kind { Word, String, Punct, End } kind = End;
  std::string text;
  int line = 0;
};

class Lexer {
 public:
  Lexer(const std::string& text, const std::string& file) : text_(text), file_(file) {}

  const std::string& file() const { return file_; }

  Token peek() {
    if (!ahead_) {
      next_ = scan();
      ahead_ = true;
    }
    return next_;
  }

  Token next() {
    Token token = peek();
    ahead_ = false;
    return token;
  }

 private:
  static bool word_char(char c) {
    return !std::isspace(static_cast<unsigned char>(c)) && c != ':' && c != ';' && c != '(' && c != ')' &&
           c != '{' && c != '}' && c != ',' && c != '"' && c != '\\' && c != '/';
  }

  Token scan() {
    for (;;) {
      // Skip blanks, comments and line continuations
      while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) {
        if (text_[at_] == '\n') ++line_;
        ++at_;
      }
      if (at_ >= text_.size()) return {Token::End, "", line_};
      if (text_.compare(at_, 2, "/*") == 0) {
        size_t end = text_.find("*/", at_ + 2);
        if (end == std::string::npos) fail_at(file_, line_, "comment is not closed");
        for (size_t i = at_; i < end; ++i)
          if (text_[i] == '\n') ++line_;
        at_ = end + 2;
        continue;
      }
      if (text_[at_] == '\\') {
        size_t end = at_ + 1;
        while (end < text_.size() && (text_[end] == ' ' || text_[end] == '\t' || text_[end] == '\r')) ++end;
        if (end < text_.size() && text_[end] != '\n') fail_at(file_, line_, "a backslash must end its line");
        at_ = end;
        continue;
      }
      break;
    }

    char c = text_[at_];
    int line = line_;
    if (c == '"') {
      size_t end = at_ + 1;
      while (end < text_.size() && text_[end] != '"') {
        if (text_[end] == '\n') ++line_;
        ++end;
      }
      if (end >= text_.size()) fail_at(file_, line, "string is not closed");
      Token token{Token::String, text_.substr(at_ + 1, end - at_ - 1), line};
      at_ = end + 1;
      return token;
    }
    if (c == ':' || c == ';' || c == '(' || c == ')' || c == '{' || c == '}' || c == ',') {
      ++at_;
      return {Token::Punct, std::string(1, c), line};
    }
    if (c == '/') fail_at(file_, line, "stray '/'");
    size_t end = at_;
    while (end < text_.size() && word_char(text_[end])) ++end;
    Token token{Token::Word, text_.substr(at_, end - at_), line};
    at_ = end;
    return token;
  }

  const std::string& text_;
  const std::string& file_;
  size_t at_ = 0;
  int line_ = 1;
  bool ahead_ = false;
  Token next_;
};

struct Node {
  std::string name;
  std::vector<std::string> args;
  std::string value;
  bool group = false;
  int line = 0;
  std::vector<Node> children;
};

bool is_punct(const Token& token, char c) { return token.kind == Token::Punct && token.text[0] == c; }

[[noreturn]] void unexpected(const Lexer& lexer, const Token& token, const std::string& wanted) {
  std::string seen = token.kind == Token::End ? "the end of the file" : "\"" + token.text + "\"";
  fail_at(lexer.file(), token.line, wanted + " expected, found " + seen);
}

// One statement. The body of a group is kept under `keep`, and always for a wanted cell,
// so that the timing tables of other cells are read once and dropped.
Node statement(Lexer& lexer, const std::set<std::string>& wanted, bool keep) {
  Token name = lexer.next();
  if (name.kind != Token::Word) unexpected(lexer, name, "a statement");
  Node node;
  node.name = name.text;
  node.line = name.line;

  Token token = lexer.next();
  if (is_punct(token, ':')) {
    // Simple attribute
    Token value = lexer.next();
    if (value.kind != Token::Word && value.kind != Token::String) unexpected(lexer, value, "a value");
    node.value = value.text;
    Token end = lexer.next();
    if (!is_punct(end, ';')) unexpected(lexer, end, "';'");
    return node;
  }
  if (!is_punct(token, '(')) unexpected(lexer, token, "':' or '('");

  // Arguments of a group or complex attribute
  for (;;) {
    Token arg = lexer.next();
    if (is_punct(arg, ')')) break;
    if (is_punct(arg, ',')) continue;
    if (arg.kind != Token::Word && arg.kind != Token::String) unexpected(lexer, arg, "an argument or ')'");
    node.args.push_back(arg.text);
  }
  Token after = lexer.peek();
  if (is_punct(after, ';')) {
    lexer.next();
    return node;
  }
  if (!is_punct(after, '{')) return node;
  lexer.next();
  node.group = true;

  // Read the body
  bool keep_body =
      keep || (node.name == "cell" && node.args.size() == 1 && (wanted.empty() || wanted.count(node.args[0])));
  for (;;) {
    Token ahead = lexer.peek();
    if (is_punct(ahead, '}')) {
      lexer.next();
      break;
    }
    if (ahead.kind == Token::End) unexpected(lexer, ahead, "'}' closing line " + std::to_string(node.line));
    Node child = statement(lexer, wanted, keep_body);
    if (keep_body) node.children.push_back(std::move(child));
  }
  return node;
}

const Node* attribute(const Node& group, const std::string& name, const std::string& file) {
  const Node* found = nullptr;
  for (const auto& child : group.children)
    if (!child.group && child.name == name) {
      if (found) fail_at(file, child.line, name + " is given twice in the group of line " + std::to_string(group.line));
      found = &child;
    }
  return found;
}

CellLeakage read_cell(const Node& group, const std::string& file) {
  CellLeakage cell;
  cell.name = group.args.empty() ? "" : group.args[0];
  cell.line = group.line;
  if (group.args.size() != 1) fail_at(file, group.line, "cell group without one name");

  for (const auto& child : group.children) {
    if (child.group && child.name == "pin") {
      const Node* direction = attribute(child, "direction", file);
      if (!direction) fail_at(file, child.line, "pin without a direction");
      if (child.args.size() != 1) fail_at(file, child.line, "pin group without one name");
      if (direction->value == "input") {
        cell.inputs.push_back(child.args[0]);
      } else if (direction->value == "output") {
        const Node* function = attribute(child, "function", file);
        cell.outputs.push_back({child.args[0], function ? function->value : ""});
      }
    } else if (child.group && child.name == "leakage_power") {
      const Node* when = attribute(child, "when", file);
      const Node* value = attribute(child, "value", file);
      if (!value) fail_at(file, child.line, "leakage_power group without a value");
      if (!when) {
        cell.other_groups.push_back(child.line);
        continue;
      }
      double number = 0;
      try {
        number = parse_double(value->value, "value");
      } catch (const Error& error) {
        fail_at(file, value->line, error.what());
      }
      cell.states.push_back({when->value, number, when->line});
    } else if (!child.group && child.name == "cell_leakage_power") {
      try {
        cell.cell_leakage = parse_double(child.value, "cell_leakage_power");
        cell.cell_leakage_line = child.line;
      } catch (const Error& error) {
        fail_at(file, child.line, error.what());
      }
    }
  }
  return cell;
}

}  // namespace

std::vector<size_t> match_cells(const CellLeakage& own, const CellLeakage& other, const std::string& own_file,
                                const std::string& other_file) {
  std::vector<std::string> own_inputs = own.inputs, other_inputs = other.inputs;
  std::sort(own_inputs.begin(), own_inputs.end());
  std::sort(other_inputs.begin(), other_inputs.end());
  if (own_inputs != other_inputs)
    fail_at(other_file, other.line, "cell " + other.name + " has other inputs than in " + own_file);
  if (own.states.empty()) fail_at(own_file, own.line, "cell " + own.name + " has no leakage state");
  return match_states(own.states, other.states, own.inputs, own_file, other_file);
}

std::map<std::string, CellLeakage> read_cells(const std::string& text, const std::string& file,
                                              const std::set<std::string>& wanted) {
  Lexer lexer(text, file);
  Token first = lexer.peek();
  if (first.kind != Token::Word || first.text != "library") unexpected(lexer, first, "library group");

  // Read the library group, keeping wanted cells whole
  Node library;
  {
    Token name = lexer.next();
    library.name = name.text;
    library.line = name.line;
    Token open = lexer.next();
    if (!is_punct(open, '(')) unexpected(lexer, open, "'('");
    for (Token arg = lexer.next(); !is_punct(arg, ')'); arg = lexer.next()) {
      if (arg.kind == Token::End) unexpected(lexer, arg, "')'");
      library.args.push_back(arg.text);
    }
    Token brace = lexer.next();
    if (!is_punct(brace, '{')) unexpected(lexer, brace, "'{'");
  }

  std::map<std::string, CellLeakage> cells;
  for (;;) {
    Token ahead = lexer.peek();
    if (is_punct(ahead, '}')) {
      lexer.next();
      break;
    }
    if (ahead.kind == Token::End) unexpected(lexer, ahead, "'}' closing the library");
    Node child = statement(lexer, wanted, false);
    if (child.name != "cell" || !child.group || child.args.size() != 1) continue;
    if (!wanted.empty() && !wanted.count(child.args[0])) continue;
    if (cells.count(child.args[0])) fail_at(file, child.line, "cell " + child.args[0] + " is defined twice");
    cells[child.args[0]] = read_cell(child, file);
  }
  Token end = lexer.next();
  if (end.kind != Token::End) unexpected(lexer, end, "the end of the file");
  return cells;
}

}  // namespace omleak::calibrate
