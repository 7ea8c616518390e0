#include "kits/model_expression.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <stdexcept>

namespace idelcalc::kits {

struct ModelExpression::Node {
  enum class Kind { number, name, unary, binary, ternary, call };
  Kind kind = Kind::number;
  double number = 0;
  std::string text;  // name, operator or function
  std::vector<std::shared_ptr<const Node>> children;
  int draw = -1;
};

namespace {

using Node = ModelExpression::Node;
using NodePointer = std::shared_ptr<const Node>;

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

double scale_of(const std::string& suffix) {
  std::string text = lower(suffix);
  if (text.empty()) return 1;
  if (text.rfind("meg", 0) == 0) return 1e6;
  if (text.rfind("mil", 0) == 0) return 25.4e-6;
  switch (text[0]) {
    case 't': return 1e12;
    case 'g': return 1e9;
    case 'k': return 1e3;
    case 'm': return 1e-3;
    case 'u': return 1e-6;
    case 'n': return 1e-9;
    case 'p': return 1e-12;
    case 'f': return 1e-15;
    case 'a': return 1e-18;
    default: return 1;
  }
}

// the length of the number at text[at], without its suffix; zero where none starts there
size_t number_length(const std::string& text, size_t at) {
  size_t end = at;
  bool digits = false;
  while (end < text.size() && std::isdigit(static_cast<unsigned char>(text[end]))) ++end, digits = true;
  if (end < text.size() && text[end] == '.') {
    ++end;
    while (end < text.size() && std::isdigit(static_cast<unsigned char>(text[end]))) ++end, digits = true;
  }
  if (!digits) return 0;
  if (end < text.size() && (text[end] == 'e' || text[end] == 'E')) {
    size_t exponent = end + 1;
    if (exponent < text.size() && (text[exponent] == '+' || text[exponent] == '-')) ++exponent;
    if (exponent < text.size() && std::isdigit(static_cast<unsigned char>(text[exponent]))) {
      end = exponent;
      while (end < text.size() && std::isdigit(static_cast<unsigned char>(text[end]))) ++end;
    }
  }
  return end - at;
}

size_t letters_length(const std::string& text, size_t at) {
  size_t end = at;
  while (end < text.size() && std::isalpha(static_cast<unsigned char>(text[end]))) ++end;
  return end - at;
}

class Parser {
 public:
  Parser(const std::string& text, const std::string& where) : text_(text), where_(where) {}

  NodePointer parse() {
    NodePointer root = ternary();
    skip();
    if (at_ != text_.size()) fail("unexpected '" + text_.substr(at_) + "'");
    return root;
  }

 private:
  [[noreturn]] void fail(const std::string& message) const {
    throw std::runtime_error(where_ + ": cannot read expression '" + text_ + "': " + message);
  }

  void skip() {
    while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
  }

  bool take(const std::string& token) {
    skip();
    if (text_.compare(at_, token.size(), token) != 0) return false;
    at_ += token.size();
    return true;
  }

  // an operator that is not the start of a longer one
  bool take_operator(const std::string& token, const std::string& not_followed_by = "") {
    skip();
    if (text_.compare(at_, token.size(), token) != 0) return false;
    if (!not_followed_by.empty() && at_ + token.size() < text_.size() &&
        not_followed_by.find(text_[at_ + token.size()]) != std::string::npos)
      return false;
    at_ += token.size();
    return true;
  }

  static NodePointer make(Node::Kind kind, std::string text, std::vector<NodePointer> children) {
    auto node = std::make_shared<Node>();
    node->kind = kind;
    node->text = std::move(text);
    node->children = std::move(children);
    return node;
  }

  NodePointer ternary() {
    NodePointer condition = logical_or();
    if (!take("?")) return condition;
    NodePointer first = ternary();
    if (!take(":")) fail("'?' without ':'");
    NodePointer second = ternary();
    return make(Node::Kind::ternary, "?", {condition, first, second});
  }

  NodePointer logical_or() {
    NodePointer left = logical_and();
    while (take("||")) left = make(Node::Kind::binary, "||", {left, logical_and()});
    return left;
  }

  NodePointer logical_and() {
    NodePointer left = equality();
    while (take("&&")) left = make(Node::Kind::binary, "&&", {left, equality()});
    return left;
  }

  NodePointer equality() {
    NodePointer left = relation();
    while (true) {
      if (take("==")) left = make(Node::Kind::binary, "==", {left, relation()});
      else if (take("!=")) left = make(Node::Kind::binary, "!=", {left, relation()});
      else return left;
    }
  }

  NodePointer relation() {
    NodePointer left = additive();
    while (true) {
      if (take("<=")) left = make(Node::Kind::binary, "<=", {left, additive()});
      else if (take(">=")) left = make(Node::Kind::binary, ">=", {left, additive()});
      else if (take("<")) left = make(Node::Kind::binary, "<", {left, additive()});
      else if (take(">")) left = make(Node::Kind::binary, ">", {left, additive()});
      else return left;
    }
  }

  NodePointer additive() {
    NodePointer left = multiplicative();
    while (true) {
      if (take("+")) left = make(Node::Kind::binary, "+", {left, multiplicative()});
      else if (take("-")) left = make(Node::Kind::binary, "-", {left, multiplicative()});
      else return left;
    }
  }

  NodePointer multiplicative() {
    NodePointer left = unary();
    while (true) {
      if (take_operator("*", "*")) left = make(Node::Kind::binary, "*", {left, unary()});
      else if (take("/")) left = make(Node::Kind::binary, "/", {left, unary()});
      else return left;
    }
  }

  NodePointer unary() {
    if (take("-")) return make(Node::Kind::unary, "-", {unary()});
    if (take("+")) return unary();
    if (take_operator("!", "=")) return make(Node::Kind::unary, "!", {unary()});
    return power();
  }

  NodePointer power() {
    NodePointer base = primary();
    if (take("**") || take("^")) return make(Node::Kind::binary, "**", {base, unary()});
    return base;
  }

  NodePointer primary() {
    skip();
    if (at_ >= text_.size()) fail("ends too early");
    // braces group as brackets do, so that {a} + b reads as ngspice reads it
    if (take("(")) {
      NodePointer inner = ternary();
      if (!take(")")) fail("unclosed '('");
      return inner;
    }
    if (take("{")) {
      NodePointer inner = ternary();
      if (!take("}")) fail("unclosed '{'");
      return inner;
    }
    if (size_t length = number_length(text_, at_)) {
      size_t suffix = letters_length(text_, at_ + length);
      auto node = std::make_shared<Node>();
      node->kind = Node::Kind::number;
      node->number = std::strtod(text_.substr(at_, length).c_str(), nullptr) * scale_of(text_.substr(at_ + length, suffix));
      at_ += length + suffix;
      return node;
    }
    char first = text_[at_];
    if (!std::isalpha(static_cast<unsigned char>(first)) && first != '_') fail("unexpected '" + text_.substr(at_) + "'");
    size_t end = at_;
    while (end < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[end])) || text_[end] == '_')) ++end;
    std::string name = lower(text_.substr(at_, end - at_));
    at_ = end;
    if (!take("(")) return make(Node::Kind::name, name, {});
    std::vector<NodePointer> arguments;
    if (!take(")")) {
      do arguments.push_back(ternary());
      while (take(","));
      if (!take(")")) fail("unclosed call of " + name);
    }
    auto node = std::make_shared<Node>();
    node->kind = Node::Kind::call;
    node->text = name;
    node->children = std::move(arguments);
    if (name == "agauss" || name == "gauss") node->draw = draws_++;
    return node;
  }

  const std::string& text_;
  const std::string& where_;
  size_t at_ = 0;
  int draws_ = 0;
};

struct Evaluator {
  ExpressionContext& context;
  const std::string& owner;
  const std::string& text;
  const std::string& where;

  [[noreturn]] void fail(const std::string& message) const {
    throw std::runtime_error(where + ": expression '" + text + "': " + message);
  }

  double checked(double value, const std::string& what) const {
    if (!std::isfinite(value)) fail(what + " is not a finite number");
    return value;
  }

  double call(const Node& node) {
    std::vector<double> arguments;
    for (const auto& child : node.children) arguments.push_back(run(*child));
    const std::string& name = node.text;
    auto count = [&](size_t wanted) {
      if (arguments.size() != wanted)
        fail(name + " takes " + std::to_string(wanted) + (wanted == 1 ? " argument" : " arguments") + ", not " +
             std::to_string(arguments.size()));
    };
    if (name == "agauss" || name == "gauss") {
      count(3);
      double z = context.draw(owner + "#" + std::to_string(node.draw));
      // ngspice 45 gives the nominal for a sigma argument of zero, which is how sg13g2 turns its
      // mismatch off (mm_ok=0 makes the argument 0)
      if (arguments[2] == 0) return arguments[0];
      if (name == "agauss") return arguments[0] + arguments[1] / arguments[2] * z;
      return arguments[0] * (1 + arguments[1] / arguments[2] * z);
    }
    if (name == "sqrt") {
      count(1);
      if (arguments[0] < 0) fail("sqrt of a negative number");
      return std::sqrt(arguments[0]);
    }
    if (name == "abs") return count(1), std::fabs(arguments[0]);
    if (name == "exp") return count(1), checked(std::exp(arguments[0]), "exp");
    if (name == "log" || name == "ln") {
      count(1);
      if (arguments[0] <= 0) fail("log of a number that is not positive");
      return std::log(arguments[0]);
    }
    if (name == "log10") {
      count(1);
      if (arguments[0] <= 0) fail("log10 of a number that is not positive");
      return std::log10(arguments[0]);
    }
    if (name == "pow") return count(2), checked(std::pow(arguments[0], arguments[1]), "pow");
    // ngspice's parameter expressions take pwr(x, y) as |x| ** y; sign(x) |x| ** y is B-source only
    if (name == "pwr") return count(2), checked(std::pow(std::fabs(arguments[0]), arguments[1]), "pwr");
    if (name == "min") return count(2), std::min(arguments[0], arguments[1]);
    if (name == "max") return count(2), std::max(arguments[0], arguments[1]);
    if (name == "floor") return count(1), std::floor(arguments[0]);
    if (name == "ceil") return count(1), std::ceil(arguments[0]);
    if (name == "int") return count(1), std::trunc(arguments[0]);
    fail("unknown function " + name);
  }

  double run(const Node& node) {
    switch (node.kind) {
      case Node::Kind::number:
        return node.number;
      case Node::Kind::name:
        return context.value(node.text);
      case Node::Kind::unary: {
        double value = run(*node.children[0]);
        return node.text == "-" ? -value : (value == 0 ? 1 : 0);
      }
      case Node::Kind::ternary:
        return run(*node.children[0]) != 0 ? run(*node.children[1]) : run(*node.children[2]);
      case Node::Kind::call:
        return call(node);
      case Node::Kind::binary:
        break;
    }
    const std::string& op = node.text;
    if (op == "&&") return run(*node.children[0]) != 0 && run(*node.children[1]) != 0 ? 1 : 0;
    if (op == "||") return run(*node.children[0]) != 0 || run(*node.children[1]) != 0 ? 1 : 0;
    double left = run(*node.children[0]);
    double right = run(*node.children[1]);
    if (op == "+") return left + right;
    if (op == "-") return left - right;
    if (op == "*") return left * right;
    if (op == "/") {
      if (right == 0) fail("division by zero");
      return left / right;
    }
    // as pwr: ngspice's parameter expressions raise the magnitude of a negative base
    if (op == "**") return checked(std::pow(std::fabs(left), right), "power");
    if (op == "==") return left == right ? 1 : 0;
    if (op == "!=") return left != right ? 1 : 0;
    if (op == "<") return left < right ? 1 : 0;
    if (op == ">") return left > right ? 1 : 0;
    if (op == "<=") return left <= right ? 1 : 0;
    if (op == ">=") return left >= right ? 1 : 0;
    fail("unknown operator " + op);
  }
};

}  // namespace

std::optional<double> spice_number(const std::string& text) {
  size_t start = 0;
  if (!text.empty() && (text[0] == '+' || text[0] == '-')) start = 1;
  size_t length = number_length(text, start);
  if (length == 0) return std::nullopt;
  size_t suffix = letters_length(text, start + length);
  if (start + length + suffix != text.size()) return std::nullopt;
  double value = std::strtod(text.substr(0, start + length).c_str(), nullptr);
  return value * scale_of(text.substr(start + length, suffix));
}

ModelExpression ModelExpression::parse(const std::string& text, const std::string& where) {
  std::string inner = text;
  size_t first = inner.find_first_not_of(" \t");
  size_t last = inner.find_last_not_of(" \t");
  inner = first == std::string::npos ? "" : inner.substr(first, last - first + 1);
  if (inner.size() >= 2 && ((inner.front() == '\'' && inner.back() == '\'') || (inner.front() == '"' && inner.back() == '"')))
    inner = inner.substr(1, inner.size() - 2);
  ModelExpression expression;
  expression.text_ = inner;
  expression.where_ = where;
  if (inner.find_first_not_of(" \t") == std::string::npos)
    throw std::runtime_error(where + ": empty expression '" + text + "'");
  expression.root_ = Parser(expression.text_, expression.where_).parse();
  return expression;
}

double ModelExpression::evaluate(ExpressionContext& context, const std::string& owner) const {
  Evaluator evaluator{context, owner, text_, where_};
  return evaluator.run(*root_);
}

}  // namespace idelcalc::kits
