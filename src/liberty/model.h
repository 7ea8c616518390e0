#pragma once

#include <iosfwd>
#include <optional>
#include <stdexcept>
#include <string>
#include <string_view>
#include <vector>

namespace idelcalc::liberty {

struct Location {
  std::string file;
  int line = 0;
};

class Error : public std::runtime_error {
 public:
  Error(Location where, const std::string& message);
  const Location& where() const { return where_; }

 private:
  Location where_;
};

struct Value {
  std::string text;
  bool quoted = false;

  bool is_number() const;
  double number() const;
};

// simple "name : value ;" or complex "name (v1, v2, ...) ;"
struct Attribute {
  std::string name;
  bool complex = false;
  std::vector<Value> values;
  Location where;
};

struct Group {
  std::string type;
  std::vector<std::string> names;
  std::vector<Attribute> attributes;
  std::vector<Group> groups;
  Location where;

  std::string name() const;

  const Attribute* attribute(std::string_view attribute_name) const;
  std::vector<const Attribute*> attributes_named(std::string_view attribute_name) const;
  std::string text(std::string_view attribute_name, const std::string& fallback = "") const;
  std::optional<double> number(std::string_view attribute_name) const;

  std::vector<const Group*> children(std::string_view group_type) const;
  const Group* child(std::string_view group_type, std::string_view group_name) const;
  Group* child(std::string_view group_type, std::string_view group_name);

  Group& add_group(const std::string& group_type, std::vector<std::string> group_names = {});
  void set(const std::string& attribute_name, const std::string& value, bool quoted);
  void set(const std::string& attribute_name, double value);
  void add_complex(const std::string& attribute_name, std::vector<Value> values);
};

Group read_file(const std::string& path);
Group read_text(const std::string& text, const std::string& file_name);

std::vector<double> number_list(const Value& value, const Location& where);
std::vector<std::vector<double>> table_values(const Attribute& values_attribute);

std::string format_number(double value);
void write(std::ostream& out, const Group& group);
void write_file(const std::string& path, const Group& group);

}  // namespace idelcalc::liberty
