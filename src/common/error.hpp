// Errors and messages carry a numbered ID (TOOL-NNNN) as OpenROAD's logger does, so that tests and
// users can grep for one failure without depending on its wording.
#pragma once
#include <stdexcept>
#include <string>

namespace fsg {

struct SourcePos {
  std::string file;
  int line = 0;
  int col = 0;
};

class Error : public std::runtime_error {
 public:
  Error(std::string id, const std::string& message)
      : std::runtime_error(id + ": " + message), id_(std::move(id)) {}
  Error(std::string id, const SourcePos& pos, const std::string& message)
      : std::runtime_error(pos.file + ":" + std::to_string(pos.line) + ":" + std::to_string(pos.col) +
                           ": " + id + ": " + message),
        id_(std::move(id)) {}
  const std::string& id() const { return id_; }

 private:
  std::string id_;
};

}  // namespace fsg
