#include "timing/opensta_report.h"

#include <sstream>

namespace idelcalc::timing {

namespace {

std::string trim(const std::string& text) {
  std::size_t first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return {};
  return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

bool ruled(const std::string& line) {
  std::string text = trim(line);
  return !text.empty() && text.find_first_not_of('-') == std::string::npos;
}

struct Column {
  std::string name;
  std::size_t end = 0;
};

class ReportReader {
 public:
  ReportReader(const std::string& source, const Library& library, int first_line)
      : source_(source), library_(library), first_line_(first_line) {}

  std::map<Edge, ReportPath> run(const std::string& text) {
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) lines_.push_back(line);

    // OpenSTA messages and the sections the script marks
    std::map<Edge, std::size_t> starts;
    for (std::size_t i = 0; i < lines_.size(); ++i) {
      std::string line = trim(lines_[i]);
      if (line.rfind("Error", 0) == 0 || line.rfind("Warning", 0) == 0) throw error(i, "OpenSTA: " + line);
      for (Edge edge : {Edge::rise, Edge::fall}) {
        if (line != "idelcalc edge " + edge_name(edge)) continue;
        if (starts.count(edge)) throw error(i, "second " + edge_name(edge) + " section");
        starts[edge] = i;
      }
    }
    std::map<Edge, ReportPath> paths;
    for (Edge edge : {Edge::rise, Edge::fall}) {
      if (!starts.count(edge)) throw ReportError(source_ + ": no section for input " + edge_name(edge));
      std::size_t end = lines_.size();
      for (const auto& [other, start] : starts)
        if (start > starts[edge] && start < end) end = start;
      paths[edge] = path(edge, starts[edge] + 1, end);
    }
    return paths;
  }

 private:
  ReportError error(std::size_t index, const std::string& reason) const {
    return ReportError(source_ + ":" + std::to_string(static_cast<int>(index) + first_line_) + ": " + reason);
  }

  std::size_t find(std::size_t from, std::size_t end, const std::string& wanted, const std::string& what) const {
    for (std::size_t i = from; i < end; ++i)
      if (trim(lines_[i]).rfind(wanted, 0) == 0) return i;
    throw ReportError(source_ + ": " + what + " missing in the section starting at line " +
                      std::to_string(static_cast<int>(from) + first_line_ - 1));
  }

  ReportPath path(Edge edge, std::size_t start, std::size_t end) {
    for (std::size_t i = start; i < end; ++i)
      if (trim(lines_[i]) == "No paths found.") throw error(i, "OpenSTA found no path for input " + edge_name(edge));
    ReportPath result;
    result.input_edge = edge;

    std::size_t point = find(start, end, "Startpoint:", "Startpoint line");
    if (trim(lines_[point]) != "Startpoint: in (input port)") throw error(point, "the path does not start at port in");
    point = find(point, end, "Endpoint:", "Endpoint line");
    if (trim(lines_[point]) != "Endpoint: out (output port)") throw error(point, "the path does not end at port out");

    // columns end where their heading ends
    std::size_t header = find(point, end, "Cap", "column heading");
    std::vector<Column> columns;
    std::istringstream words(lines_[header]);
    std::size_t at = 0;
    for (std::string word; words >> word;) {
      at = lines_[header].find(word, at) + word.size();
      if (word == "Description") break;
      columns.push_back({word, at});
    }
    std::vector<std::string> names;
    for (const Column& column : columns) names.push_back(column.name);
    if (names != std::vector<std::string>{"Cap", "Slew", "Delay", "Time"})
      throw error(header, "columns are not Cap, Slew, Delay, Time");
    std::size_t rule = header + 1;
    if (rule >= end || !ruled(lines_[rule])) throw error(rule, "ruled line missing under the column heading");

    // one line per point up to the arrival time
    bool arrived = false;
    for (std::size_t i = rule + 1; i < end && !arrived; ++i) {
      const std::string& line = lines_[i];
      if (ruled(line)) break;
      std::vector<std::optional<double>> values;
      std::size_t from = 0;
      for (const Column& column : columns) {
        std::string field = trim(from < line.size() ? line.substr(from, column.end - from) : "");
        from = column.end;
        if (field.empty()) {
          values.push_back(std::nullopt);
          continue;
        }
        liberty::Value value{field, false};
        if (!value.is_number()) throw error(i, "'" + field + "' in column " + column.name + " is not a number");
        values.push_back(value.number());
      }
      std::string rest = trim(from < line.size() ? line.substr(from) : "");

      if (rest == "data arrival time") {
        if (!values[3]) throw error(i, "arrival time missing");
        result.arrival = *values[3] * library_.time_unit;
        arrived = true;
        continue;
      }
      if (rest.size() < 3 || (rest[0] != '^' && rest[0] != 'v') || rest[1] != ' ')
        throw error(i, "unparsed line '" + trim(line) + "'");
      Edge point_edge = rest[0] == '^' ? Edge::rise : Edge::fall;
      std::string description = trim(rest.substr(2));
      if (description == "input external delay") continue;

      std::size_t open = description.find(" (");
      if (open == std::string::npos || description.back() != ')' || !values[1] || !values[2] || !values[3])
        throw error(i, "unparsed line '" + trim(line) + "'");
      ReportPin pin;
      pin.pin = description.substr(0, open);
      pin.cell = description.substr(open + 2, description.size() - open - 3);
      pin.edge = point_edge;
      if (values[0]) pin.load = *values[0] * library_.capacitance_unit;
      pin.slew = *values[1] * library_.time_unit;
      pin.delay = *values[2] * library_.time_unit;
      pin.time = *values[3] * library_.time_unit;
      pin.line = static_cast<int>(i) + first_line_;
      result.pins.push_back(pin);
    }
    if (!arrived) throw ReportError(source_ + ": no data arrival time for input " + edge_name(edge));
    return result;
  }

  std::string source_;
  const Library& library_;
  int first_line_ = 1;
  std::vector<std::string> lines_;
};

}  // namespace

std::map<Edge, ReportPath> parse_report(const std::string& text, const std::string& source, const Library& library,
                                        int first_line) {
  return ReportReader(source, library, first_line).run(text);
}

}  // namespace idelcalc::timing
