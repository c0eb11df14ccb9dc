// Characterisation pipeline
#pragma once

#include <filesystem>
#include <set>
#include <string>
#include <vector>

#include "netlist/netlist.h"
#include "options.h"

namespace omleak {

int run_characterise(const CharacteriseOptions& options);

// What a corner that keeps only `kept` lacks for mapping: for each of an inverter, a buffer and a NAND2,
// found by its truth table among `cells` (twins apart), the cells of that function when none is kept,
// or the function's name when `cells` has none. Empty when nothing lacks.
std::string mapping_gaps(const std::vector<Cell>& cells, const std::set<std::string>& kept);

// Move the staged libraries (out/stage/CORNER/FILE.lib) into out/lib and remove every other corner
// there, so that out/lib holds exactly the corners that this run passed. Returns the published files.
std::vector<std::filesystem::path> publish_staged(const std::filesystem::path& out,
                                                  const std::vector<std::filesystem::path>& staged,
                                                  const std::filesystem::path& root);

int run_floor(const FloorOptions& options);

}  // namespace omleak
