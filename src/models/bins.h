// Model copies cut to the device sizes of a deck
#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace omleak {

// One transistor size as a netlist writes it, in the models' scale unit (um for the kit)
struct DeviceSize {
  std::string device;        // model subcircuit, lower case
  double l = 0, w = 0;
  int nf = 1;
  std::string where;         // cell or deck instance that uses it, for messages
};

// Binned model card of a device subcircuit, by its line range in the device file
struct ModelCard {
  std::string name;          // nshort_model.12
  std::string type;          // nmos or pmos
  double lmin = 0, lmax = 0, wmin = 0, wmax = 0;   // m
  size_t first = 0, last = 0;                       // lines [first, last)
};

struct DeviceModel {
  std::string name;          // lower case
  size_t first = 0, last = 0;                       // .subckt to .ends, inclusive of both
  std::vector<ModelCard> cards;
  std::string problem;       // why its cards cannot be cut, or empty
};

// A file of the models that holds device subcircuits with binned cards
struct DeviceFile {
  std::filesystem::path file;
  std::string written;       // its path as the .lib writes it
  std::vector<std::string> lines;
  std::map<std::string, DeviceModel> devices;      // by lower-case name
};

// The shipped .lib, every file it includes by name, and the device files among them
struct ModelLibrary {
  std::filesystem::path lib;
  std::vector<std::string> lines;
  std::vector<DeviceFile> files;
  double scale = 1;          // .option scale of the models
  std::string problem;       // why no copy can be cut, or empty
  std::string fingerprint;   // of the .lib and every file that it names

  const DeviceModel* device(const std::string& name) const;
};

// Read the .lib and the files it includes. A missing .lib or include throws; models that
// omleak cannot cut set `problem` and are loaded as shipped.
ModelLibrary read_models(const std::filesystem::path& lib);

// Sizes of every transistor that a deck's text reaches: its own X lines and, through them, the
// subcircuits defined in the text or in the files it includes (relative to `folder`). Instances of
// subcircuits that are neither defined there nor devices of the models are passed over, and a
// device size that is no number throws with `name` and the line.
std::vector<DeviceSize> deck_sizes(const ModelLibrary& models, const std::string& text, const std::string& name,
                                   const std::filesystem::path& folder);

// Sizes of every transistor inside the named subcircuits of the given netlist files
std::vector<DeviceSize> netlist_sizes(const ModelLibrary& models, const std::vector<std::filesystem::path>& files,
                                      const std::vector<std::string>& subckts);

// Cards of one device that a size keeps: those whose closed L and W ranges hold it, and also
// W/nf for a device with fingers
bool card_holds(const ModelCard& card, const DeviceSize& size, double scale);

struct ModelCopy {
  std::filesystem::path shipped;                   // the shipped .lib
  std::map<std::string, std::filesystem::path> sections;   // the copy's .lib of each section, by lower-case name
  bool cut = false;                                // false when the models are loaded as shipped
  std::string fingerprint;                         // of the shipped files and the device files loaded
  std::string note;                                // why the models are loaded as shipped
  std::map<std::string, std::pair<size_t, size_t>> kept;   // device: cards kept, cards shipped
  std::vector<std::string> problems;               // card check: lines that differ from the shipped files

  // The .lib that a deck of the section loads: the copy's, or the shipped file. A section that the
  // shipped .lib does not hold is left to ngspice, which stops the run naming it.
  std::filesystem::path lib(const std::string& section) const;
};

// Lines of a device file's copy that differ from the shipped file, other than whole cards left out
std::vector<std::string> check_cards(const DeviceFile& shipped, const std::string& copy);

enum class CardCheck { stop, report };

// Write the copy for a deck's sizes under folder/KEY/, or leave an equal one in place: the device
// files cut to the sizes, and one .lib per section of the shipped .lib that repeats its entry as
// shipped with every include named by absolute path. A size that
// no card holds throws with its cell, device and size. The card check runs on every copy; with
// CardCheck::stop a difference throws, with CardCheck::report it is returned in `problems`.
ModelCopy cut_models(const ModelLibrary& models, const std::vector<DeviceSize>& sizes,
                     const std::filesystem::path& folder, CardCheck check = CardCheck::stop);

// read_models, deck_sizes and cut_models for one deck; says on standard error when the models
// are loaded as shipped
ModelCopy models_for_deck(const std::filesystem::path& lib, const std::string& deck_text, const std::string& name,
                          const std::filesystem::path& deck_folder, const std::filesystem::path& folder);

// The same for the named subcircuits of netlist files
ModelCopy models_for_netlists(const std::filesystem::path& lib, const std::vector<std::filesystem::path>& files,
                              const std::vector<std::string>& subckts, const std::string& name,
                              const std::filesystem::path& folder);

}  // namespace omleak
