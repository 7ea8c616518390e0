#include <gtest/gtest.h>

#include <cmath>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "kits/model_expression.h"

using namespace idelcalc::kits;

namespace {

// fixed names, and one fixed standard normal value for every draw
struct Fixed : ExpressionContext {
  std::map<std::string, double> values;
  double z = 0;
  std::vector<std::string> drawn;

  double value(const std::string& name) override {
    auto found = values.find(name);
    if (found == values.end()) throw std::runtime_error("no value of " + name);
    return found->second;
  }
  double draw(const std::string& id) override {
    drawn.push_back(id);
    return z;
  }
};

double evaluate(const std::string& text, Fixed& context) {
  return ModelExpression::parse(text, "made_up.spice:7").evaluate(context, "x1.m1");
}

double evaluate(const std::string& text) {
  Fixed context;
  return evaluate(text, context);
}

std::string error_of(const std::string& text) {
  try {
    evaluate(text);
  } catch (const std::exception& error) {
    return error.what();
  }
  return "";
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

// arguments and results all differ, so swapped arguments and neighbouring functions show
TEST(ModelExpression, EveryFunctionAgainstItsClosedForm) {
  EXPECT_DOUBLE_EQ(evaluate("sqrt(2.25)"), 1.5);
  EXPECT_DOUBLE_EQ(evaluate("abs(-3.5)"), 3.5);
  EXPECT_DOUBLE_EQ(evaluate("abs(2.5)"), 2.5);
  EXPECT_DOUBLE_EQ(evaluate("exp(1.5)"), std::exp(1.5));
  EXPECT_DOUBLE_EQ(evaluate("exp(-2)"), 1 / (M_E * M_E));
  EXPECT_DOUBLE_EQ(evaluate("log(8)"), 3 * M_LN2);
  EXPECT_DOUBLE_EQ(evaluate("ln(8)"), 3 * M_LN2);
  EXPECT_NEAR(evaluate("log10(1000)"), 3, 1e-15);
  EXPECT_NEAR(evaluate("log10(0.01)"), -2, 1e-15);
  EXPECT_DOUBLE_EQ(evaluate("pow(3, 2)"), 9);
  EXPECT_DOUBLE_EQ(evaluate("pow(2, 0.5)"), M_SQRT2);
  EXPECT_DOUBLE_EQ(evaluate("pow(4, -1.5)"), 0.125);
  EXPECT_DOUBLE_EQ(evaluate("pwr(3, 2)"), 9);
  EXPECT_DOUBLE_EQ(evaluate("pwr(2, 0.5)"), M_SQRT2);
  EXPECT_DOUBLE_EQ(evaluate("pwr(4, -1.5)"), 0.125);
  EXPECT_DOUBLE_EQ(evaluate("pwr(0, 2)"), 0);
  EXPECT_DOUBLE_EQ(evaluate("min(3, -1)"), -1);
  EXPECT_DOUBLE_EQ(evaluate("min(-1, 3)"), -1);
  EXPECT_DOUBLE_EQ(evaluate("max(3, -1)"), 3);
  EXPECT_DOUBLE_EQ(evaluate("max(-1, 3)"), 3);
  EXPECT_DOUBLE_EQ(evaluate("floor(2.5)"), 2);
  EXPECT_DOUBLE_EQ(evaluate("floor(-2.5)"), -3);
  EXPECT_DOUBLE_EQ(evaluate("ceil(2.5)"), 3);
  EXPECT_DOUBLE_EQ(evaluate("ceil(-2.5)"), -2);
  EXPECT_DOUBLE_EQ(evaluate("int(2.7)"), 2);
  EXPECT_DOUBLE_EQ(evaluate("int(-2.7)"), -2);

  // names in any case, nested calls
  Fixed context;
  context.values = {{"w", 0.65}, {"l", 0.15}};
  EXPECT_DOUBLE_EQ(evaluate("PWR(W * L, 0.5)", context), std::sqrt(0.65 * 0.15));
  EXPECT_DOUBLE_EQ(evaluate("Max(Min(w, l), sqrt(0.01))", context), 0.15);
}

// each call draws its own value, named by the owner and the call's place in the text
TEST(ModelExpression, DrawsAgainstTheirClosedForm) {
  Fixed context;
  context.z = 2;
  EXPECT_DOUBLE_EQ(evaluate("agauss(1.5, 0.3, 3)", context), 1.5 + 0.3 / 3 * 2);
  EXPECT_DOUBLE_EQ(evaluate("gauss(2, 0.3, 3)", context), 2 * (1 + 0.3 / 3 * 2));
  context.z = -1.5;
  EXPECT_DOUBLE_EQ(evaluate("agauss(1.5, 0.3, 3) + gauss(2, 0.3, 3)", context),
                   1.5 - 0.3 / 3 * 1.5 + 2 * (1 - 0.3 / 3 * 1.5));
  EXPECT_EQ(context.drawn, (std::vector<std::string>{"x1.m1#0", "x1.m1#0", "x1.m1#0", "x1.m1#1"}));

  // a sigma argument of zero gives the nominal, as ngspice 45 does where a kit's switch is off
  context.z = 2;
  EXPECT_DOUBLE_EQ(evaluate("agauss(1, 0.1, 0)", context), 1);
  EXPECT_DOUBLE_EQ(evaluate("gauss(2, 0.3, 0)", context), 2);
}

// a wrong count fails before any argument is read
TEST(ModelExpression, WrongArgumentCountFailsWithItsCounts) {
  const std::vector<std::pair<std::string, int>> functions = {
      {"sqrt", 1}, {"abs", 1},  {"exp", 1}, {"log", 1},   {"ln", 1},  {"log10", 1},  {"pow", 2},   {"pwr", 2},
      {"min", 2},  {"max", 2},  {"floor", 1}, {"ceil", 1}, {"int", 1}, {"agauss", 3}, {"gauss", 3}};
  for (const auto& [name, count] : functions)
    for (int given : {count - 1, count + 1}) {
      std::string text = name + "(";
      for (int i = 0; i < given; ++i) text += (i ? ", " : "") + std::to_string(i + 2);
      text += ")";
      SCOPED_TRACE(text);
      std::string error = error_of(text);
      EXPECT_TRUE(has(error, "made_up.spice:7: expression '" + text + "': "));
      EXPECT_TRUE(has(error, name + " takes " + std::to_string(count) + (count == 1 ? " argument" : " arguments") +
                                 ", not " + std::to_string(given)))
          << error;
    }
  EXPECT_TRUE(has(error_of("pwr(2)"), "pwr takes 2 arguments, not 1"));
  EXPECT_TRUE(has(error_of("pwr(2, 3, 4)"), "pwr takes 2 arguments, not 3"));
  EXPECT_TRUE(has(error_of("pwr()"), "pwr takes 2 arguments, not 0"));
  EXPECT_TRUE(has(error_of("cbrt(8)"), "unknown function cbrt"));
}

// ngspice 45 without a compatibility mode, as the decks run it, gives {pwr(-2,3)}, {(-2)**3} and
// {(-2)^3} as 8, {pwr(-8,1/3)} and {(-8)**(1/3)} as 2 and {pow(-2,3)} as -8, and stops at
// {pow(-8,1/3)} as not a number. The sign(x) |x|**y of pwr holds in B-source expressions only.
TEST(ModelExpression, NegativeBaseAsNgspiceParameters) {
  EXPECT_DOUBLE_EQ(evaluate("pwr(-2, 3)"), 8);
  EXPECT_DOUBLE_EQ(evaluate("pwr(-2, 2)"), 4);
  EXPECT_DOUBLE_EQ(evaluate("pwr(-8, 1/3)"), 2);
  EXPECT_DOUBLE_EQ(evaluate("pwr(-4, -0.5)"), 0.5);
  EXPECT_DOUBLE_EQ(evaluate("(-2) ** 3"), 8);
  EXPECT_DOUBLE_EQ(evaluate("(-2) ^ 3"), 8);
  EXPECT_DOUBLE_EQ(evaluate("(-8) ** (1/3)"), 2);
  EXPECT_DOUBLE_EQ(evaluate("-2 ** 2"), -4);  // the sign applies after the power, as in ngspice
  EXPECT_DOUBLE_EQ(evaluate("pow(-2, 3)"), -8);
  EXPECT_DOUBLE_EQ(evaluate("pow(-2, 2)"), 4);
  EXPECT_TRUE(has(error_of("pow(-8, 1/3)"), "pow is not a finite number"));
  EXPECT_TRUE(has(error_of("pwr(0, -1)"), "pwr is not a finite number"));
}
