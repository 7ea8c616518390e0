#include "timing/opensta.h"

#include <sys/wait.h>

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <ostream>
#include <sstream>

namespace idelcalc::timing {

namespace {

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

std::string net_of(const Chain& chain, std::size_t stage) {
  return stage + 1 == chain.stages.size() ? "out" : "n" + std::to_string(stage + 1);
}

std::string side_port(std::size_t stage, const std::string& pin) { return "s" + std::to_string(stage + 1) + "_" + pin; }

std::string instance(std::size_t stage) { return "u" + std::to_string(stage + 1); }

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
  ReportReader(const std::string& source, const Library& library) : source_(source), library_(library) {}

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
    return ReportError(source_ + ":" + std::to_string(index + 1) + ": " + reason);
  }

  std::size_t find(std::size_t from, std::size_t end, const std::string& wanted, const std::string& what) const {
    for (std::size_t i = from; i < end; ++i)
      if (trim(lines_[i]).rfind(wanted, 0) == 0) return i;
    throw ReportError(source_ + ": " + what + " missing in the section starting at line " + std::to_string(from));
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
      pin.line = static_cast<int>(i + 1);
      result.pins.push_back(pin);
    }
    if (!arrived) throw ReportError(source_ + ": no data arrival time for input " + edge_name(edge));
    return result;
  }

  std::string source_;
  const Library& library_;
  std::vector<std::string> lines_;
};

double relative(double calculator, double opensta) {
  if (opensta == 0) return calculator == 0 ? 0 : std::numeric_limits<double>::infinity();
  return std::fabs(calculator - opensta) / std::fabs(opensta);
}

}  // namespace

std::string module_name(const Chain& chain) {
  std::string name = "chain_" + chain.name;
  for (char& c : name)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') c = '_';
  return name;
}

void write_verilog(std::ostream& out, const Chain& chain, const Library& library) {
  check_chain(chain, library);
  std::vector<std::string> sides;
  for (std::size_t i = 0; i < chain.stages.size(); ++i)
    for (const auto& [pin, level] : chain.stages[i].side_levels) sides.push_back(side_port(i, pin));

  out << "// generated by idelcalc delay from " << chain.file << "\n";
  out << "module " << module_name(chain) << " (in, ";
  for (const std::string& side : sides) out << side << ", ";
  out << "out);\n";
  out << "  input in;\n";
  for (const std::string& side : sides) out << "  input " << side << ";\n";
  out << "  output out;\n";
  for (std::size_t i = 0; i + 1 < chain.stages.size(); ++i) out << "  wire " << net_of(chain, i) << ";\n";

  for (std::size_t i = 0; i < chain.stages.size(); ++i) {
    const Stage& stage = chain.stages[i];
    out << "  " << stage_cell(chain, stage, library).name << " " << instance(i) << " (." << stage.input << "("
        << (i == 0 ? "in" : net_of(chain, i - 1)) << ")";
    for (const auto& [pin, level] : stage.side_levels) out << ", ." << pin << "(" << side_port(i, pin) << ")";
    out << ", ." << stage.output << "(" << net_of(chain, i) << "));\n";
  }
  out << "endmodule\n";
}

void write_tcl(std::ostream& out, const Chain& chain, const Library& library, const std::string& verilog_path) {
  check_chain(chain, library);
  out << "# generated by idelcalc delay from " << chain.file << "\n";
  out << "read_liberty {" << std::filesystem::absolute(library.path).string() << "}\n";
  out << "read_verilog {" << std::filesystem::absolute(verilog_path).string() << "}\n";
  out << "link_design " << module_name(chain) << "\n";
  out << "set_input_transition " << number(chain.slew / library.time_unit) << " [get_ports in]\n";
  for (std::size_t i = 0; i < chain.stages.size(); ++i)
    out << "set_load " << number(chain.stages[i].load / library.capacitance_unit) << " [get_nets " << net_of(chain, i)
        << "]\n";
  for (std::size_t i = 0; i < chain.stages.size(); ++i)
    for (const auto& [pin, level] : chain.stages[i].side_levels)
      out << "set_case_analysis " << (level ? 1 : 0) << " [get_ports " << side_port(i, pin) << "]\n";
  for (Edge edge : {Edge::rise, Edge::fall}) {
    out << "puts \"idelcalc edge " << edge_name(edge) << "\"\n";
    out << "report_checks -" << edge_name(edge) << "_from [get_ports in] -to [get_ports out] -unconstrained"
        << " -fields {slew cap input_pins} -digits 9\n";
  }
}

std::string run_opensta(const std::string& script, const std::string& report_path, const std::string& tool) {
  std::string command = tool + " -no_init -no_splash -exit '" + script + "' > '" + report_path + "' 2>&1";
  int status = std::system(command.c_str());
  std::ifstream in(report_path, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  if (status == -1 || !WIFEXITED(status)) throw ReportError(tool + " did not run to its end on " + script);
  if (WEXITSTATUS(status) == 127) throw ReportError(tool + " is not on PATH: " + text.str());
  if (WEXITSTATUS(status) != 0)
    throw ReportError(tool + " exited with status " + std::to_string(WEXITSTATUS(status)) + " on " + script + ": " +
                      text.str());
  if (text.str().empty()) throw ReportError(tool + " wrote nothing for " + script);
  return text.str();
}

std::map<Edge, ReportPath> parse_report(const std::string& text, const std::string& source, const Library& library) {
  return ReportReader(source, library).run(text);
}

std::vector<Check> compare(const Chain& chain, const PathResult& path, const ReportPath& report) {
  auto error = [&](const std::string& reason) {
    return ReportError(chain.file + ": input " + edge_name(path.input_edge) + ": " + reason);
  };
  if (report.input_edge != path.input_edge) throw error("the report is for input " + edge_name(report.input_edge));
  if (path.mode != SlewMode::opensta)
    throw error("the calculator ran in the " + slew_mode_name(path.mode) +
                " slew mode, OpenSTA compares in the opensta mode");

  // pins in order: the port, each stage's input and output, the port
  std::vector<std::string> expected{"in"};
  for (std::size_t i = 0; i < chain.stages.size(); ++i) {
    expected.push_back(instance(i) + "/" + chain.stages[i].input);
    expected.push_back(instance(i) + "/" + chain.stages[i].output);
  }
  expected.push_back("out");
  std::vector<std::string> found;
  for (const ReportPin& pin : report.pins) found.push_back(pin.pin);
  if (found != expected) {
    std::string listed;
    for (const std::string& pin : found) listed += " " + pin;
    throw error("OpenSTA reports the pins" + listed + ", not the chain's");
  }
  if (report.pins.front().edge != path.input_edge) throw error("OpenSTA starts with the other edge");

  std::vector<Check> checks;
  for (std::size_t i = 0; i < path.stages.size(); ++i) {
    const StageResult& stage = path.stages[i];
    const ReportPin& output = report.pins[2 * i + 2];
    int number = static_cast<int>(i + 1);
    if (output.cell != stage.cell->name)
      throw error("stage " + std::to_string(number) + " is " + output.cell + " in OpenSTA's report");
    if (output.edge != stage.arc.output_edge)
      throw error("stage " + std::to_string(number) + " output " + edge_name(stage.arc.output_edge) +
                  " against OpenSTA's " + edge_name(output.edge));
    if (!output.load) throw error("stage " + std::to_string(number) + " has no load in OpenSTA's report");
    checks.push_back({"delay", number, stage.delay, output.delay, relative(stage.delay, output.delay)});
    checks.push_back({"slew", number, stage.output_slew, output.slew, relative(stage.output_slew, output.slew)});
    checks.push_back({"load", number, stage.load, *output.load, relative(stage.load, *output.load)});
  }
  checks.push_back({"path delay", 0, path.delay, report.arrival, relative(path.delay, report.arrival)});
  return checks;
}

std::vector<Check> misses(const std::vector<Check>& checks) {
  std::vector<Check> beyond;
  for (const Check& check : checks)
    if (!(check.error <= accuracy_bound)) beyond.push_back(check);
  return beyond;
}

}  // namespace idelcalc::timing
