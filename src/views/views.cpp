#include "views/views.hpp"

#include <cstdio>
#include <sstream>

namespace fsg::views {
namespace {

std::string microns(double um) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.3f", um);
  std::string s = buf;
  s.erase(s.find_last_not_of('0') + 1);
  if (s.back() == '.') s.pop_back();
  return s + "u";
}

std::string join(const std::vector<std::string>& items, const std::string& sep) {
  std::string s;
  for (size_t i = 0; i < items.size(); ++i) s += (i ? sep : "") + items[i];
  return s;
}

}  // namespace

std::string cdl(const logic::Netlist& n, const std::map<char, std::string>& deviceModel, double gateLengthUm,
                const std::string& function) {
  std::ostringstream o;
  o << "* " << n.cell << ": " << n.output << " = " << function << " (fitsize-gates, sized by switch model)\n";
  o << ".SUBCKT " << n.cell << " " << n.output << " " << join(n.inputs, " ") << " VDD VSS\n";
  o << "*.PININFO";
  for (const std::string& in : n.inputs) o << " " << in << ":I";
  o << " " << n.output << ":O VDD:B VSS:B\n";
  for (const logic::Device& d : n.devices) {
    const bool isN = d.channel == logic::Channel::N;
    o << d.name << " " << d.drain << " " << d.gate << " " << d.source << " " << (isN ? "VSS" : "VDD") << " "
      << deviceModel.at(isN ? 'N' : 'P') << " m=1 w=" << microns(d.width_um) << " l=" << microns(gateLengthUm)
      << " ng=" << d.fingers << "\n";
  }
  o << ".ENDS\n";
  return o.str();
}

std::string verilog(const std::string& cell, const logic::CellSpec& spec) {
  const logic::TruthTable& t = spec.truth;
  const size_t n = t.inputs.size();
  std::ostringstream o;
  o << "// " << cell << ": " << spec.output << " = " << logic::toString(spec.function) << " (fitsize-gates)\n";
  o << "`timescale 1ns/10ps\n`celldefine\n";
  o << "module " << cell << " (" << spec.output << ", " << join(t.inputs, ", ") << ");\n\n";
  o << "\toutput " << spec.output << ";\n\tinput " << join(t.inputs, ", ") << ";\n\n";
  o << "\t// Function\n\tassign " << spec.output << " = " << logic::toString(spec.function, logic::kVerilogSyntax) << ";\n\n";
  o << "\t// Timing\n\tspecify\n";
  for (size_t i = 0; i < n; ++i) {
    const std::string& in = t.inputs[i];
    std::vector<std::string> conditions;  // side-input states in which `in` flips the output
    for (unsigned v = 0; v < t.vectors(); ++v) {
      if (v >> i & 1u || t.out[v] == t.out[v | 1u << i]) continue;
      std::vector<std::string> terms;
      for (size_t j = 0; j < n; ++j)
        if (j != i) terms.push_back(t.inputs[j] + " == 1'b" + std::to_string(v >> j & 1u));
      conditions.push_back("(" + join(terms, " && ") + ")");
    }
    auto path = [&](const std::string& guard) {
      for (const char* edge : {"posedge", "negedge"}) {
        o << "\t\t";
        if (!guard.empty()) o << guard << "\n\t\t\t";
        o << "(" << edge << " " << in << " => (" << spec.output << " : " << in << ")) = (0.0,0.0);\n";
      }
    };
    if (conditions.size() == 1) {
      path("");
    } else {
      for (const std::string& c : conditions) path("if " + c);
      path("ifnone");
    }
  }
  o << "\tendspecify\n\nendmodule\n`endcelldefine\n";
  return o.str();
}

std::string truthTable(const logic::TruthTable& t) {
  std::ostringstream o;
  o << "# " << join(t.inputs, " ") << " -> out\n";
  for (unsigned v = 0; v < t.vectors(); ++v) {
    for (size_t i = 0; i < t.inputs.size(); ++i) o << (v >> i & 1u);
    o << " " << t.out[v] << "\n";
  }
  return o.str();
}

}  // namespace fsg::views
