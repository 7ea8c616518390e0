#include "liberty/expression.h"

#include <cctype>
#include <set>

namespace idelcalc::liberty {

class ExpressionParser {
 public:
  ExpressionParser(const std::string& text, Expression& expression) : text_(text), expression_(expression) {}

  void run() {
    expression_.root_ = disjunction();
    skip_blanks();
    if (position_ < text_.size()) fail("unexpected '" + std::string(1, text_[position_]) + "'");
  }

 private:
  using Kind = Expression::Kind;

  void fail(const std::string& reason) const {
    throw ExpressionError("expression \"" + text_ + "\" at column " + std::to_string(position_ + 1) + ": " + reason);
  }

  void skip_blanks() {
    while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_]))) ++position_;
  }

  bool take(const std::string& operators) {
    skip_blanks();
    if (position_ < text_.size() && operators.find(text_[position_]) != std::string::npos) {
      ++position_;
      return true;
    }
    return false;
  }

  int add(Kind kind, int left, int right, std::string name = {}) {
    expression_.nodes_.push_back({kind, std::move(name), left, right});
    return static_cast<int>(expression_.nodes_.size()) - 1;
  }

  int disjunction() {
    int node = conjunction();
    while (take("|+")) node = add(Kind::disjunction, node, conjunction());
    return node;
  }

  int conjunction() {
    int node = exclusive();
    while (take("&*")) node = add(Kind::conjunction, node, exclusive());
    return node;
  }

  int exclusive() {
    int node = unary();
    while (take("^")) node = add(Kind::exclusive, node, unary());
    return node;
  }

  int unary() {
    if (take("!")) return add(Kind::negate, unary(), -1);
    return primary();
  }

  int primary() {
    skip_blanks();
    if (position_ >= text_.size()) fail("operand missing at the end");
    char first = text_[position_];
    if (first == '(') {
      ++position_;
      int node = disjunction();
      if (!take(")")) fail("')' missing");
      return node;
    }

    // pin names may carry bus brackets
    std::size_t start = position_;
    while (position_ < text_.size() &&
           (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_' ||
            text_[position_] == '[' || text_[position_] == ']' || text_[position_] == '.'))
      ++position_;
    std::string word = text_.substr(start, position_ - start);
    if (word.empty()) fail("operand expected, found '" + std::string(1, first) + "'");
    if (word == "0") return add(Kind::zero, -1, -1);
    if (word == "1") return add(Kind::one, -1, -1);
    if (std::isdigit(static_cast<unsigned char>(word[0]))) fail("'" + word + "' is neither 0, 1 nor a pin name");
    return add(Kind::name, -1, -1, word);
  }

  const std::string& text_;
  Expression& expression_;
  std::size_t position_ = 0;
};

Expression Expression::parse(const std::string& text) {
  Expression expression;
  expression.text_ = text;
  ExpressionParser(expression.text_, expression).run();
  return expression;
}

std::vector<std::string> Expression::names() const {
  std::set<std::string> found;
  for (const Node& node : nodes_)
    if (node.kind == Kind::name) found.insert(node.name);
  return {found.begin(), found.end()};
}

bool Expression::evaluate(const std::map<std::string, bool>& levels) const { return evaluate(root_, levels); }

bool Expression::evaluate(int index, const std::map<std::string, bool>& levels) const {
  const Node& node = nodes_.at(index);
  switch (node.kind) {
    case Kind::name: {
      auto level = levels.find(node.name);
      if (level == levels.end()) throw ExpressionError("expression \"" + text_ + "\" needs a level for " + node.name);
      return level->second;
    }
    case Kind::zero:
      return false;
    case Kind::one:
      return true;
    case Kind::negate:
      return !evaluate(node.left, levels);
    default:
      break;
  }

  // both sides always, so that a pin without a level never passes unseen
  bool left = evaluate(node.left, levels);
  bool right = evaluate(node.right, levels);
  if (node.kind == Kind::conjunction) return left && right;
  if (node.kind == Kind::disjunction) return left || right;
  return left != right;
}

}  // namespace idelcalc::liberty
