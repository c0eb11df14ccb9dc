// Characterisation pipeline
#pragma once

#include <filesystem>
#include <vector>

#include "options.h"

namespace omleak {

int run_characterise(const CharacteriseOptions& options);

// Move the staged libraries (out/stage/CORNER/FILE.lib) into out/lib and remove every other corner
// there, so that out/lib holds exactly the corners that this run passed. Returns the published files.
std::vector<std::filesystem::path> publish_staged(const std::filesystem::path& out,
                                                  const std::vector<std::filesystem::path>& staged,
                                                  const std::filesystem::path& root);

int run_floor(const FloorOptions& options);

}  // namespace omleak
