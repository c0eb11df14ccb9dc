// Kit CDL conversion
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace omleak {

// Transistor classes that a CDL device line may name, as the kit's models define them with the
// sky130_fd_pr__ prefix
const std::vector<std::string>& cdl_device_classes();

// Convert the named subcircuits of a CDL text into SPICE that ngspice reads. Each M line becomes an X
// instance of sky130_fd_pr__CLASS with its nodes, w, l and m (and nf where given); the CDL-only
// parameters are dropped. Errors name `file` and the line: a subcircuit missing or without .ENDS, an
// element other than M, a class outside cdl_device_classes(), a missing or unreadable w or l, mult
// other than 1, a parameter that is neither kept nor a known CDL one, or two instances of one name.
std::string convert_cdl(const std::string& text, const std::string& file, const std::vector<std::string>& cells);

// Write the converted subcircuits of `cdl` to `converted`, through a temporary file, unless the file
// already holds exactly that text
void write_converted_cdl(const std::filesystem::path& cdl, const std::vector<std::string>& cells,
                         const std::filesystem::path& converted);

}  // namespace omleak
