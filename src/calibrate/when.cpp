// Liberty when expressions as truth tables
#include <algorithm>
#include <cctype>
#include <map>

#include "calibrate/detail.h"
#include "util/error.h"

namespace omleak::calibrate {

namespace {

// Rows of a truth table for each sub-expression; inversion binds first, then ^, then &, then |
class Parser {
 public:
  Parser(const std::string& text, const std::vector<std::string>& pins, const std::string& file, int line)
      : text_(text), pins_(pins), file_(file), line_(line), rows_(size_t{1} << pins.size()) {}

  std::vector<bool> parse() {
    std::vector<bool> value = parse_or();
    skip_blanks();
    if (at_ < text_.size()) fail("unexpected '" + std::string(1, text_[at_]) + "'");
    return value;
  }

 private:
  [[noreturn]] void fail(const std::string& what) const {
    fail_at(file_, line_, "when \"" + text_ + "\": " + what);
  }

  void skip_blanks() {
    while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
  }

  static bool name_start(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
  static bool name_char(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']';
  }

  // Whether an operand starts here, so that a blank between two operands means AND
  bool operand_ahead() {
    skip_blanks();
    if (at_ >= text_.size()) return false;
    char c = text_[at_];
    return name_start(c) || c == '(' || c == '!' || c == '0' || c == '1';
  }

  std::vector<bool> parse_or() {
    std::vector<bool> value = parse_and();
    for (;;) {
      skip_blanks();
      if (at_ < text_.size() && (text_[at_] == '|' || text_[at_] == '+')) {
        ++at_;
        std::vector<bool> right = parse_and();
        for (size_t r = 0; r < rows_; ++r) value[r] = value[r] || right[r];
      } else {
        return value;
      }
    }
  }

  std::vector<bool> parse_and() {
    std::vector<bool> value = parse_xor();
    for (;;) {
      skip_blanks();
      if (at_ < text_.size() && (text_[at_] == '&' || text_[at_] == '*')) {
        ++at_;
      } else if (!operand_ahead()) {
        return value;
      }
      std::vector<bool> right = parse_xor();
      for (size_t r = 0; r < rows_; ++r) value[r] = value[r] && right[r];
    }
  }

  std::vector<bool> parse_xor() {
    std::vector<bool> value = parse_unary();
    for (;;) {
      skip_blanks();
      if (at_ < text_.size() && text_[at_] == '^') {
        ++at_;
        std::vector<bool> right = parse_unary();
        for (size_t r = 0; r < rows_; ++r) value[r] = value[r] != right[r];
      } else {
        return value;
      }
    }
  }

  std::vector<bool> parse_unary() {
    skip_blanks();
    if (at_ < text_.size() && text_[at_] == '!') {
      ++at_;
      std::vector<bool> value = parse_unary();
      value.flip();
      return value;
    }
    std::vector<bool> value = parse_primary();

    // Apply postfix inversions (A')
    for (;;) {
      skip_blanks();
      if (at_ < text_.size() && text_[at_] == '\'') {
        ++at_;
        value.flip();
      } else {
        return value;
      }
    }
  }

  std::vector<bool> parse_primary() {
    skip_blanks();
    if (at_ >= text_.size()) fail("ends where an operand was due");
    char c = text_[at_];
    if (c == '(') {
      ++at_;
      std::vector<bool> value = parse_or();
      skip_blanks();
      if (at_ >= text_.size() || text_[at_] != ')') fail("has an unclosed '('");
      ++at_;
      return value;
    }
    if (c == '0' || c == '1') {
      ++at_;
      return std::vector<bool>(rows_, c == '1');
    }
    if (!name_start(c)) fail("'" + std::string(1, c) + "' where an operand was due");
    size_t start = at_;
    while (at_ < text_.size() && name_char(text_[at_])) ++at_;
    std::string name = text_.substr(start, at_ - start);
    auto found = std::find(pins_.begin(), pins_.end(), name);
    if (found == pins_.end()) fail("names " + name + ", which is not an input");
    size_t bit = static_cast<size_t>(found - pins_.begin());
    std::vector<bool> value(rows_);
    for (size_t r = 0; r < rows_; ++r) value[r] = (r >> bit) & 1;
    return value;
  }

  const std::string& text_;
  const std::vector<std::string>& pins_;
  const std::string& file_;
  int line_;
  size_t rows_;
  size_t at_ = 0;
};

}  // namespace

std::vector<bool> truth_table(const std::string& expression, const std::vector<std::string>& pins,
                              const std::string& file, int line) {
  if (pins.size() > 16) fail_at(file, line, "a cell with more than 16 inputs is not supported");
  std::string text = expression;
  if (text.find_first_not_of(" \t") == std::string::npos) fail_at(file, line, "when is empty");
  return Parser(text, pins, file, line).parse();
}

std::vector<size_t> match_states(const std::vector<LeakageGroup>& own, const std::vector<LeakageGroup>& other,
                                 const std::vector<std::string>& pins, const std::string& own_file,
                                 const std::string& other_file) {
  // Index the other side by truth table
  std::map<std::vector<bool>, size_t> index;
  for (size_t i = 0; i < other.size(); ++i) {
    std::vector<bool> table = truth_table(other[i].when, pins, other_file, other[i].line);
    auto [entry, added] = index.emplace(table, i);
    if (!added)
      fail_at(other_file, other[i].line, "when \"" + other[i].when + "\" holds where \"" +
                                             other[entry->second].when + "\" of line " +
                                             std::to_string(other[entry->second].line) + " holds");
  }

  // Find each own state's partner
  std::vector<size_t> partner;
  std::vector<int> used(other.size(), 0);
  for (size_t o = 0; o < own.size(); ++o) {
    const LeakageGroup& state = own[o];
    std::vector<bool> table = truth_table(state.when, pins, own_file, state.line);
    auto found = index.find(table);
    if (found == index.end())
      fail_in(other_file, "has no state that matches \"" + state.when + "\" of " + own_file + ":" +
                              std::to_string(state.line));
    if (used[found->second])
      fail_at(own_file, state.line, "\"" + state.when + "\" matches \"" + other[found->second].when +
                                        "\" of " + other_file + ", as does the state of line " +
                                        std::to_string(own[used[found->second] - 1].line));
    used[found->second] = static_cast<int>(o + 1);
    partner.push_back(found->second);
  }
  for (size_t i = 0; i < other.size(); ++i)
    if (!used[i])
      fail_in(own_file, "has no state that matches \"" + other[i].when + "\" of " + other_file + ":" +
                            std::to_string(other[i].line));
  return partner;
}

}  // namespace omleak::calibrate
