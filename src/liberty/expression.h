#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace idelcalc::liberty {

class ExpressionError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// a Liberty boolean expression: names, 0 and 1, ! prefix, ^ above & and *, above | and +, parentheses
class Expression {
 public:
  static Expression parse(const std::string& text);

  const std::string& text() const { return text_; }
  std::vector<std::string> names() const;
  bool evaluate(const std::map<std::string, bool>& levels) const;

 private:
  enum class Kind { name, zero, one, negate, conjunction, disjunction, exclusive };
  struct Node {
    Kind kind;
    std::string name;
    int left = -1;
    int right = -1;
  };
  friend class ExpressionParser;

  bool evaluate(int node, const std::map<std::string, bool>& levels) const;

  std::string text_;
  std::vector<Node> nodes_;
  int root_ = -1;
};

}  // namespace idelcalc::liberty
