#pragma once
#include <map>
#include <string>

namespace fsg {

// Writes every file or none: all contents go to temporaries first and are renamed into place only
// once all have been written, so an error leaves no half-written output behind.
void writeAll(const std::map<std::string, std::string>& contentByPath);

}  // namespace fsg
