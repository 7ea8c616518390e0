#pragma once

#include <memory>
#include <optional>
#include <string>
#include <vector>

namespace idelcalc::kits {

// a SPICE number with an optional scale suffix (1e-3, 130.00n, 650000u, 2meg); letters after the
// suffix are a unit and are ignored, as ngspice does
std::optional<double> spice_number(const std::string& text);

// what an expression reads while it is evaluated
class ExpressionContext {
 public:
  virtual ~ExpressionContext() = default;
  virtual double value(const std::string& name) = 0;  // name in lower case

  // the standard normal value of one random draw, named by its owner and its place in the owner's text
  virtual double draw(const std::string& id) = 0;
};

// a parameter expression of a SPICE model card: numbers, names, + - * / ** ^, comparisons, && ||,
// ?:, and the functions sqrt abs exp log ln log10 pow pwr min max floor ceil int agauss gauss. As in
// ngspice's parameter expressions, ** ^ and pwr raise the magnitude of a negative base and pow does not
class ModelExpression {
 public:
  struct Node;

  // text may be wrapped in braces or single quotes; where names the text's place for errors
  static ModelExpression parse(const std::string& text, const std::string& where);

  // owner names the draws: the k-th agauss or gauss call in the text is owner#k
  double evaluate(ExpressionContext& context, const std::string& owner) const;

  const std::string& text() const { return text_; }
  const std::string& where() const { return where_; }

 private:
  std::shared_ptr<const Node> root_;
  std::string text_;
  std::string where_;
};

}  // namespace idelcalc::kits
