// fitsize-gates: thin command line over the stages (logic -> sizing -> views).
#include <boost/program_options.hpp>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <set>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/tech.hpp"
#include "layout/layout.hpp"
#include "logic/kit.hpp"
#include "logic/spec.hpp"
#include "sizing/sizer.hpp"
#include "views/views.hpp"

namespace po = boost::program_options;
using namespace fsg;

namespace {

std::string sizingReport(const sizing::SizedCell& s, const Tech& tech, const sizing::RonFit& ron,
                         const sizing::ReferenceInverter& ref, int drive) {
  char buf[512];
  std::string r = "# " + s.netlist.cell + ": switch-model sizing\n";
  std::snprintf(buf, sizeof buf,
                "corner %s: R_on nmos %.1f ohm*um, pmos %.1f ohm*um; reference %s x%d (N %.3f um, P %.3f um)\n",
                tech.sizingCorner.c_str(), ron.nmosOhmUm, ron.pmosOhmUm, tech.referenceInverter.c_str(), drive,
                ref.nmosWidthUm, ref.pmosWidthUm);
  r += buf;
  std::snprintf(buf, sizeof buf, "worst-case R pull-down %.1f ohm (target %.1f), pull-up %.1f ohm (target %.1f)\n",
                s.worstNOhm, s.targetNOhm, s.worstPOhm, s.targetPOhm);
  r += buf;
  for (const logic::Device& d : s.netlist.devices) {
    std::snprintf(buf, sizeof buf, "%s %s gate %s w %.3f um in %d finger(s)\n", d.name.c_str(),
                  d.channel == logic::Channel::N ? "nmos" : "pmos", d.gate.c_str(), d.width_um, d.fingers);
    r += buf;
  }
  return r;
}

int generate(const po::variables_map& vm) {
  const Tech tech = loadTech(vm["tech"].as<std::string>());
  const auto specs = logic::readSpecs(vm["spec"].as<std::vector<std::string>>());
  logic::rejectDeepStacks(specs, tech.maxSeriesStack);
  if (vm.count("kit-functions"))
    logic::rejectKitDuplicates(specs, logic::readKitFunctions(vm["kit-functions"].as<std::string>()));
  const sizing::RonFit ron = sizing::readRonTable(tech.ronTablePath()).at(tech.sizingCorner);
  const auto ref = sizing::readReferenceInverter(tech.kitCdl, tech.referenceInverter);
  const sizing::Rules rules[2] = {{tech.gridUm, tech.minWidthUm, tech.maxFingerUm[0]},
                                  {tech.gridUm, tech.minWidthUm, tech.maxFingerUm[1]}};
  std::set<std::string> wanted, found;
  if (vm.count("cell"))
    for (const auto& c : vm["cell"].as<std::vector<std::string>>()) wanted.insert(c);
  const std::string out = vm["out"].as<std::string>();

  std::map<std::string, std::string> files;
  const place::EulerPlacer euler;
  const place::InputOrderPlacer inputOrder;
  const std::vector<const place::Placer*> placers{&euler, &inputOrder};
  for (const logic::CellSpec& spec : specs)
    for (int drive : spec.drives) {
      const std::string name = spec.name(drive);
      if (!wanted.empty() && !wanted.count(name)) continue;
      found.insert(name);
      const sizing::SizedCell s = sizing::sizeCell(spec, drive, ref, ron, rules);
      const std::string base = out + "/" + name + "/" + name;
      files[base + ".cdl"] = views::cdl(s.netlist, tech.device, tech.gateLengthUm, logic::toString(spec.function));
      files[base + ".v"] = views::verilog(name, spec);
      files[base + ".truth"] = views::truthTable(spec.truth);
      files[base + ".sizing"] = sizingReport(s, tech, ron, ref, drive);
      if (vm.count("layout"))
        files[base + ".geom.json"] = layout::toJson(layout::build(s.netlist, tech, placers), tech);
    }
  for (const std::string& name : wanted)
    if (!found.count(name)) throw Error("CLI-0002", "no spec defines cell " + name);
  writeAll(files);
  return 0;
}

int list(const po::variables_map& vm) {
  const auto specs = logic::readSpecs(vm["spec"].as<std::vector<std::string>>());
  std::vector<logic::KitCell> kit;
  if (vm.count("kit-functions")) kit = logic::readKitFunctions(vm["kit-functions"].as<std::string>());
  if (!vm.count("kit-match")) logic::rejectKitDuplicates(specs, kit);
  for (const logic::CellSpec& spec : specs)
    for (int drive : spec.drives) {
      std::cout << spec.name(drive);
      if (vm.count("kit-match"))
        for (const std::string& k : logic::sameFunction(spec, kit)) std::cout << " " << k;
      std::cout << "\n";
    }
  return 0;
}

int ronFit(const po::variables_map& vm) {
  const Tech tech = loadTech(vm["tech"].as<std::string>());
  sizing::RonTable table;
  for (const std::string& arg : vm["points"].as<std::vector<std::string>>()) {
    const size_t eq = arg.find('=');
    if (eq == std::string::npos) throw Error("CLI-0003", "--points wants CORNER=FILE, got " + arg);
    std::ifstream in(arg.substr(eq + 1));
    if (!in) throw Error("CLI-0004", "cannot read " + arg.substr(eq + 1));
    table[arg.substr(0, eq)] = sizing::fitFromBench(in, tech.device.at('N'), tech.device.at('P'));
  }
  sizing::writeRonTable(table, vm["out"].as<std::string>());
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  po::options_description opts(
      "usage: fitsize-gates COMMAND [options]\n"
      "commands:\n"
      "  generate  size every cell of the specs and write CDL, Verilog, truth table and sizing report\n"
      "            (with --layout also its placed and routed geometry)\n"
      "  list      print the cell names the specs define (checked against the kit with --kit-functions)\n"
      "  ron-fit   fit R_on (eq. 4.3) from the bench's DC points and write the R_on table\n"
      "options");
  opts.add_options()("help,h", "this help")                                          //
      ("tech", po::value<std::string>()->default_value("tech/sg13g2"), "technology folder")  //
      ("spec", po::value<std::vector<std::string>>(), "cell spec file (repeatable)")            //
      ("kit-functions", po::value<std::string>(), "kit function list; cells equal to a kit cell are rejected")  //
      ("cell", po::value<std::vector<std::string>>(), "generate only this cell (repeatable)")  //
      ("layout", "also place and route the cell and write its geometry (NAME.geom.json)")      //
      ("kit-match", "list: after each cell, the kit cells of the same function at any drive")  //
      ("points", po::value<std::vector<std::string>>(), "CORNER=FILE of R_on bench output (repeatable)")  //
      ("out", po::value<std::string>(), "output folder (generate) or file (ron-fit)");
  po::options_description hidden;
  hidden.add_options()("command", po::value<std::string>());
  po::options_description all;
  all.add(opts).add(hidden);
  po::positional_options_description positional;
  positional.add("command", 1);
  try {
    po::variables_map vm;
    po::store(po::command_line_parser(argc, argv).options(all).positional(positional).run(), vm);
    po::notify(vm);
    if (vm.count("help") || !vm.count("command")) {
      std::cout << opts << "\n";
      return vm.count("help") ? 0 : 2;
    }
    const std::string cmd = vm["command"].as<std::string>();
    auto require = [&](std::initializer_list<const char*> names) {
      for (const char* n : names)
        if (!vm.count(n)) throw Error("CLI-0001", cmd + " needs --" + n);
    };
    if (cmd == "generate") return require({"spec", "out"}), generate(vm);
    if (cmd == "list") return require({"spec"}), list(vm);
    if (cmd == "ron-fit") return require({"points", "out"}), ronFit(vm);
    throw Error("CLI-0005", "unknown command " + cmd);
  } catch (const Error& e) {
    std::cerr << "error: " << e.what() << "\n";
  } catch (const po::error& e) {
    std::cerr << "error: CLI-0006: " << e.what() << "\n";
  } catch (const std::exception& e) {
    std::cerr << "error: " << e.what() << "\n";
  }
  return 1;
}
