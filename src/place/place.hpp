// Symbolic placement: gate columns along the row, NMOS fingers below and PMOS fingers above, so that
// fingers in neighbouring columns share diffusion where their nodes agree. A placer is an interface
// (as in LibreCell) so that algorithms can be swapped and compared.
#pragma once
#include <optional>
#include <tuple>
#include <string>
#include <vector>

#include "logic/network.hpp"

namespace fsg::place {

enum Row { kN = 0, kP = 1 };

struct Finger {
  std::string device;  // the CDL device it is a finger of
  std::string gate;
  std::string left, right;  // diffusion nodes on either side
  double width_um;
};

struct Column {
  std::string gate;                    // input on this column's poly ("" for a column without devices)
  std::optional<Finger> finger[2];     // [kN], [kP]
  bool breaks[2] = {false, false};     // the row's diffusion is cut in this column
};

struct Placement {
  std::vector<Column> columns;
  // Per row: the node of diffusion slot k (left of column k; columns.size() + 1 slots), "" where none,
  // and whether diffusion runs across column k (a finger, or plain diffusion joining equal nodes).
  std::vector<std::string> slot[2];
  std::vector<bool> diffusion[2];
};

class Placer {
 public:
  virtual ~Placer() = default;
  virtual std::string name() const = 0;
  // Legal placements, best first (fewest columns, then fewest runs of one input's columns, then
  // shortest estimated wiring).
  virtual std::vector<Placement> place(const logic::Netlist& n) const = 0;
};

// Euler trails through each network's finger graph (Hierholzer, from several deterministic edge
// orders), the two rows aligned column by column by dynamic programming so that an input's NMOS and
// PMOS share a poly column wherever the orders allow; each break between trails costs a column.
class EulerPlacer : public Placer {
 public:
  std::string name() const override { return "euler"; }
  std::vector<Placement> place(const logic::Netlist& n) const override;
};

// Each of the Euler placer's trails of one row with the other row's trails that follow its gate order
// finger for finger (depth-first; a column passes without a finger of the row that has fewer of its
// input's): a drive-X cell's fingers of one device and of neighbouring devices then share diffusion in
// both rows, with no column spent on aligning them, where two sampled trails seldom agree.
class FollowPlacer : public Placer {
 public:
  std::string name() const override { return "follow"; }
  std::vector<Placement> place(const logic::Netlist& n) const override;
};

// One gate run per input: the input's fingers in both rows side by side under one poly comb, the
// inputs in every order (exhaustive up to 7 inputs, the first kMaxOrders orders beyond), fingers turned to share
// diffusion with their neighbours, and a column added only where neither row has room for a break.
// Wider than an Euler placement where a row's trail cannot follow the input order, but each input
// then needs one pin and no Metal1 between its gates.
class InputOrderPlacer : public Placer {
 public:
  static constexpr size_t kMaxOrders = 5040;  // 7!
  std::string name() const override { return "input-order"; }
  std::vector<Placement> place(const logic::Netlist& n) const override;
};

// Sort key of a placement, smaller first: columns, runs of one input's columns, estimated wiring.
std::tuple<size_t, int, int> rank(const Placement& pl);

// Placements best first by rank, each distinct placement once.
std::vector<Placement> ranked(std::vector<Placement> all);

// A placement from its columns: slot nodes and diffusion follow from the fingers (a row's diffusion
// runs on across a column without its finger where its next finger continues the same trail).
Placement fromColumns(std::vector<Column> columns);

// `pl` with an empty column inserted before column `at`: one contacted pitch wider, giving the router
// a free slot there.
Placement withEmptyColumn(const Placement& pl, size_t at);

// Every finger of `n`, per row.
std::vector<Finger> fingers(const logic::Netlist& n, Row row);

}  // namespace fsg::place
