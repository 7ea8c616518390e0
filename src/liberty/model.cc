#include "liberty/model.h"

#include <fcntl.h>
#include <unistd.h>

#include <atomic>
#include <cerrno>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <ostream>
#include <system_error>
#include <utility>

#include <zlib.h>

#include "liberty_parser.hh"
#include "units/units.h"

namespace idelcalc::liberty {

namespace {

std::string locate(const Location& where, const std::string& message) {
  if (where.file.empty())
    return message;
  return where.file + ":" + std::to_string(where.line) + ": " + message;
}

std::string system_message(int code) {
  return std::error_code(code, std::generic_category()).message();
}

std::optional<double> parse_number(std::string_view text) { return units::number(text); }

bool gzipped(const std::string& buffer) {
  return buffer.size() >= 2 && static_cast<unsigned char>(buffer[0]) == 0x1f &&
         static_cast<unsigned char>(buffer[1]) == 0x8b;
}

// every member of a gzip file, as gzip -d reads it
std::string inflated(const std::string& packed, const std::string& path) {
  z_stream stream{};
  if (inflateInit2(&stream, 16 + MAX_WBITS) != Z_OK)
    throw Error(Location{path, 0}, "cannot start zlib");
  struct End {
    z_stream& stream;
    ~End() { inflateEnd(&stream); }
  } end{stream};

  std::string text;
  char chunk[1 << 16];
  stream.next_in = reinterpret_cast<Bytef*>(const_cast<char*>(packed.data()));
  stream.avail_in = static_cast<uInt>(packed.size());
  while (true) {
    stream.next_out = reinterpret_cast<Bytef*>(chunk);
    stream.avail_out = sizeof chunk;
    int status = inflate(&stream, Z_NO_FLUSH);
    text.append(chunk, sizeof chunk - stream.avail_out);
    if (status == Z_STREAM_END) {
      if (stream.avail_in == 0)
        return text;
      inflateReset(&stream);
      continue;
    }
    if (status == Z_BUF_ERROR && stream.avail_in == 0)
      throw Error(Location{path, 0}, "gzip data ends early");
    if (status != Z_OK)
      throw Error(Location{path, 0},
                  std::string("not a readable gzip file: ") + (stream.msg ? stream.msg : "zlib error"));
  }
}

std::string_view trim(std::string_view text) {
  const char* blank = " \t\r\n";
  std::size_t first = text.find_first_not_of(blank);
  if (first == std::string_view::npos)
    return {};
  return text.substr(first, text.find_last_not_of(blank) - first + 1);
}

void write_value(std::ostream& out, const Value& value) {
  if (value.quoted)
    out << '"' << value.text << '"';
  else
    out << value.text;
}

void write_attribute(std::ostream& out, const Attribute& attribute, const std::string& indent) {
  out << indent << attribute.name;
  if (!attribute.complex) {
    if (attribute.values.size() != 1)
      throw Error(attribute.where, "simple attribute " + attribute.name + " needs exactly one value");
    out << " : ";
    write_value(out, attribute.values.front());
    out << ";\n";
    return;
  }

  bool rows = attribute.name == "values" && attribute.values.size() > 1;
  std::string separator = rows ? ", \\\n" + indent + "  " : ", ";
  out << " (";
  for (std::size_t i = 0; i < attribute.values.size(); ++i) {
    if (i > 0)
      out << separator;
    write_value(out, attribute.values[i]);
  }
  out << ");\n";
}

void write_group(std::ostream& out, const Group& group, int depth) {
  std::string indent(2 * depth, ' ');
  out << indent << group.type << " (";
  for (std::size_t i = 0; i < group.names.size(); ++i)
    out << (i > 0 ? ", \"" : "\"") << group.names[i] << '"';
  out << ") {\n";

  std::string inner = indent + "  ";
  for (const Attribute& attribute : group.attributes)
    write_attribute(out, attribute, inner);
  for (const Group& child : group.groups)
    write_group(out, child, depth + 1);
  out << indent << "}\n";
}

}  // namespace

Error::Error(Location where, const std::string& message)
    : std::runtime_error(locate(where, message)), where_(std::move(where)) {}

bool Value::is_number() const { return parse_number(text).has_value(); }

double Value::number() const {
  std::optional<double> result = parse_number(text);
  if (!result)
    throw Error(Location{}, "not a number: '" + text + "'");
  return *result;
}

std::string Group::name() const { return names.empty() ? std::string() : names.front(); }

const Attribute* Group::attribute(std::string_view attribute_name) const {
  for (const Attribute& attribute : attributes)
    if (attribute.name == attribute_name)
      return &attribute;
  return nullptr;
}

std::vector<const Attribute*> Group::attributes_named(std::string_view attribute_name) const {
  std::vector<const Attribute*> found;
  for (const Attribute& attribute : attributes)
    if (attribute.name == attribute_name)
      found.push_back(&attribute);
  return found;
}

std::string Group::text(std::string_view attribute_name, const std::string& fallback) const {
  const Attribute* found = attribute(attribute_name);
  if (!found || found->values.empty())
    return fallback;
  return found->values.front().text;
}

std::optional<double> Group::number(std::string_view attribute_name) const {
  const Attribute* found = attribute(attribute_name);
  if (!found)
    return std::nullopt;
  if (found->values.empty())
    throw Error(found->where, "attribute " + found->name + " has no value");
  std::optional<double> result = parse_number(found->values.front().text);
  if (!result)
    throw Error(found->where, "attribute " + found->name + " is not a number: '" +
                                  found->values.front().text + "'");
  return result;
}

std::vector<const Group*> Group::children(std::string_view group_type) const {
  std::vector<const Group*> found;
  for (const Group& group : groups)
    if (group.type == group_type)
      found.push_back(&group);
  return found;
}

const Group* Group::child(std::string_view group_type, std::string_view group_name) const {
  for (const Group& group : groups)
    if (group.type == group_type && group.name() == group_name)
      return &group;
  return nullptr;
}

Group* Group::child(std::string_view group_type, std::string_view group_name) {
  return const_cast<Group*>(std::as_const(*this).child(group_type, group_name));
}

Group& Group::add_group(const std::string& group_type, std::vector<std::string> group_names) {
  Group& group = groups.emplace_back();
  group.type = group_type;
  group.names = std::move(group_names);
  return group;
}

void Group::set(const std::string& attribute_name, const std::string& value, bool quoted) {
  for (Attribute& attribute : attributes) {
    if (attribute.name == attribute_name) {
      attribute.complex = false;
      attribute.values = {Value{value, quoted}};
      return;
    }
  }
  attributes.push_back(Attribute{attribute_name, false, {Value{value, quoted}}, Location{}});
}

void Group::set(const std::string& attribute_name, double value) {
  set(attribute_name, format_number(value), false);
}

void Group::add_complex(const std::string& attribute_name, std::vector<Value> values) {
  attributes.push_back(Attribute{attribute_name, true, std::move(values), Location{}});
}

Group read_file(const std::string& path) {
  int descriptor = ::open(path.c_str(), O_RDONLY | O_CLOEXEC);
  if (descriptor < 0)
    throw Error(Location{path, 0}, "cannot open: " + system_message(errno));
  struct Close {
    int descriptor;
    ~Close() { ::close(descriptor); }
  } close{descriptor};

  std::string buffer(1 << 20, '\0');
  std::size_t size = 0;
  while (true) {
    if (size == buffer.size())
      buffer.resize(buffer.size() * 2);
    ssize_t count = ::read(descriptor, buffer.data() + size, buffer.size() - size);
    if (count < 0 && errno == EINTR)
      continue;
    if (count < 0)
      throw Error(Location{path, 0}, "cannot read: " + system_message(errno));
    if (count == 0)
      break;
    size += std::size_t(count);
  }
  buffer.resize(size);
  if (gzipped(buffer))
    buffer = inflated(buffer, path);
  buffer.append(2, '\0');
  return detail::parse_buffer(buffer, path);
}

Group read_text(const std::string& text, const std::string& file_name) {
  std::string buffer;
  buffer.reserve(text.size() + 2);
  buffer.append(text);
  buffer.append(2, '\0');
  return detail::parse_buffer(buffer, file_name);
}

std::vector<double> number_list(const Value& value, const Location& where) {
  std::vector<double> numbers;
  std::string_view text = value.text;
  std::size_t start = 0;
  while (true) {
    std::size_t comma = text.find(',', start);
    std::string_view entry = trim(text.substr(start, comma - start));
    std::optional<double> number = parse_number(entry);
    if (!number && entry.empty())
      throw Error(where, "empty entry in number list \"" + value.text + "\"");
    if (!number)
      throw Error(where, "bad number '" + std::string(entry) + "' in list \"" + value.text + "\"");
    numbers.push_back(*number);
    if (comma == std::string_view::npos)
      return numbers;
    start = comma + 1;
  }
}

std::vector<std::vector<double>> table_values(const Attribute& values_attribute) {
  if (values_attribute.values.empty())
    throw Error(values_attribute.where, values_attribute.name + " has no rows");
  std::vector<std::vector<double>> rows;
  rows.reserve(values_attribute.values.size());
  for (const Value& value : values_attribute.values) {
    rows.push_back(number_list(value, values_attribute.where));
    if (rows.back().size() != rows.front().size())
      throw Error(values_attribute.where,
                  values_attribute.name + " row " + std::to_string(rows.size()) + " has " +
                      std::to_string(rows.back().size()) + " values, row 1 has " +
                      std::to_string(rows.front().size()));
  }
  return rows;
}

std::string format_number(double value) {
  if (!std::isfinite(value))
    throw Error(Location{}, "cannot write a number that is not finite");
  char text[32];
  return std::string(text, std::to_chars(text, text + sizeof text, value).ptr);
}

void write(std::ostream& out, const Group& group) { write_group(out, group, 0); }

void write_file(const std::string& path, const Group& group) {
  static std::atomic<unsigned> serial{0};
  std::string temporary =
      path + ".tmp" + std::to_string(::getpid()) + "." + std::to_string(serial++);

  try {
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    if (!out)
      throw Error(Location{path, 0}, "cannot create " + temporary + ": " + system_message(errno));
    write(out, group);
    out.close();
    if (!out)
      throw Error(Location{path, 0}, "cannot write " + temporary);
  } catch (...) {
    std::remove(temporary.c_str());
    throw;
  }

  if (std::rename(temporary.c_str(), path.c_str()) != 0) {
    int code = errno;
    std::remove(temporary.c_str());
    throw Error(Location{path, 0}, "cannot rename " + temporary + ": " + system_message(code));
  }
}

}  // namespace idelcalc::liberty
