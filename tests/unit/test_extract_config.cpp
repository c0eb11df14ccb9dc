// Extraction settings in the configuration
#include <gtest/gtest.h>

#include <cstdlib>
#include <iostream>

#include "corners/config.h"
#include "util/error.h"
#include "util/files.h"

using namespace omleak;

namespace {

const fs::path config_source = OMLEAK_SOURCE_DIR;
const fs::path config_case = config_source / "tests/cases/extract/kit_nand2.toml";
const fs::path config_scratch = fs::path(OMLEAK_BINARY_DIR) / "extract_config";

std::string pdk() {
  const char* value = std::getenv("PDK_ROOT");
  return value ? value : "";
}

// The case files place their outputs under $OMLEAK_TEST_OUT
void set_test_out() { ::setenv("OMLEAK_TEST_OUT", config_scratch.c_str(), 1); }

}  // namespace

TEST(ExtractConfig, LibraryNamesTheKitLayouts) {
  ASSERT_FALSE(pdk().empty()) << "PDK_ROOT is not set";
  std::cout << "load config/library.toml and check its [extract] table and cell layouts\n";
  Config config = load_config(config_source / "config/library.toml", config_source);
  ASSERT_TRUE(config.extract.has_value()) << "config/library.toml has no [extract] table";
  EXPECT_EQ(config.extract->magic, "magic");
  EXPECT_EQ(config.extract->netgen, "netgen");
  EXPECT_EQ(config.extract->magicrc, fs::path(pdk() + "/sky130A/libs.tech/magic/sky130A.magicrc"));
  EXPECT_EQ(config.extract->netgen_setup, fs::path(pdk() + "/sky130A/libs.tech/netgen/sky130A_setup.tcl"));
  EXPECT_EQ(config.extract->script, config_source / "decks/extract.tcl");
  EXPECT_EQ(config.extract->folder, config_source / "build/extract");

  for (const CellSpec& cell : config.cells) {
    SCOPED_TRACE(cell.name);
    if (!cell.kit) {
      EXPECT_TRUE(cell.layout.empty());
      EXPECT_TRUE(cell.extracted.empty());
      continue;
    }
    EXPECT_EQ(cell.layout, fs::path(pdk() + "/sky130A/libs.ref/sky130_fd_sc_hd/mag/" + cell.name + ".mag"));
    EXPECT_EQ(cell.extracted, config_source / "build/extract" / (cell.name + ".spice"));
    EXPECT_GT(cell.layout_line, cell.line);
  }
}

TEST(ExtractConfig, CasesWithoutLayoutsStillLoad) {
  std::cout << "load every configuration under tests/cases that has no layout\n";
  int loaded = 0;
  for (const auto& entry : fs::recursive_directory_iterator(config_source / "tests/cases")) {
    if (entry.path().extension() != ".toml") continue;
    std::string text = read_text(entry.path());
    if (text.find("[kit]") == std::string::npos || text.find("[[cell]]") == std::string::npos) continue;
    if (text.find("layout =") != std::string::npos) continue;
    try {
      Config config = load_config(entry.path(), config_source);
      EXPECT_FALSE(config.extract.has_value()) << entry.path();
      for (const CellSpec& cell : config.cells) EXPECT_TRUE(cell.layout.empty()) << entry.path();
      ++loaded;
    } catch (const Error& error) {
      // The garbled cases fail for reasons of their own, never for a layout
      std::string message = error.what();
      for (const char* word : {"layout", "[extract]", "extracted"})
        EXPECT_EQ(message.find(word), std::string::npos) << message;
    }
  }
  std::cout << "loaded " << loaded << " configurations\n";
  EXPECT_GT(loaded, 10);
}

TEST(ExtractConfig, ProgramWithAPathStartsAtTheRoot) {
  set_test_out();
  std::string text = read_text(config_case);
  size_t at = text.find("magic = \"magic\"");
  ASSERT_NE(at, std::string::npos);
  text.replace(at, std::string("magic = \"magic\"").size(), "magic = \"tests/cases/extract/garbling_magic\"");
  fs::path file = config_scratch / "program_path.toml";
  write_atomic(file, text);
  Config config = load_config(file, config_source);
  EXPECT_EQ(config.extract->magic, (config_source / "tests/cases/extract/garbling_magic").string());
  EXPECT_EQ(config.cell("sky130_fd_sc_hd__nand2_1").extracted,
            config_scratch / "extract/sky130_fd_sc_hd__nand2_1.spice");
}

// Edits of tests/cases/extract/kit_nand2.toml that the loader must refuse
struct ConfigEdit {
  const char* name;
  const char* old_text;
  const char* new_text;
  const char* line_text;   // the first line of the edited file that holds it is named in the error
  const char* fragment;
};

std::ostream& operator<<(std::ostream& out, const ConfigEdit& edit) { return out << edit.name; }

class ExtractConfigRefused : public testing::TestWithParam<ConfigEdit> {};

TEST_P(ExtractConfigRefused, NamesTheLine) {
  const ConfigEdit& edit = GetParam();
  set_test_out();
  std::string text = read_text(config_case);
  size_t at = text.find(edit.old_text);
  ASSERT_NE(at, std::string::npos) << edit.old_text;
  text.replace(at, std::string(edit.old_text).size(), edit.new_text);

  int line = 0;
  auto lines = split_lines(text);
  for (size_t i = 0; i < lines.size() && line == 0; ++i)
    if (lines[i].find(edit.line_text) != std::string::npos) line = static_cast<int>(i) + 1;
  ASSERT_GT(line, 0) << "no line holds " << edit.line_text;

  fs::path file = config_scratch / (std::string(edit.name) + ".toml");
  write_atomic(file, text);
  std::cout << "load " << file << ", expecting line " << line << " refused\n";
  try {
    load_config(file, config_source);
    ADD_FAILURE() << "the configuration loaded";
  } catch (const Error& error) {
    std::string message = error.what();
    std::cout << "  " << message << "\n";
    std::string place = file.string() + ":" + std::to_string(line) + ": ";
    EXPECT_EQ(message.rfind(place, 0), 0u) << message << "\nexpected it to start with " << place;
    EXPECT_NE(message.find(edit.fragment), std::string::npos) << message;
  }
}

const char* const extract_table =
    "[extract]\n"
    "magic = \"magic\"\n"
    "netgen = \"netgen\"\n"
    "magicrc = \"$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc\"\n"
    "netgen_setup = \"$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl\"\n"
    "script = \"decks/extract.tcl\"\n"
    "folder = \"${OMLEAK_TEST_OUT}/extract\"\n";

const char* const nand2_extracted = "extracted = \"${OMLEAK_TEST_OUT}/extract/sky130_fd_sc_hd__nand2_1.spice\"\n";
const char* const nand2_layout = "layout = \"$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__nand2_1.mag\"\n";

const ConfigEdit config_edits[] = {
        ConfigEdit{"layout_alone", nand2_extracted, "", "layout =", "the two go together"},
        ConfigEdit{"extracted_alone", nand2_layout, "", "extracted =", "the two go together"},
        ConfigEdit{"no_extract_table", extract_table, "", "layout =", "needs an [extract] table"},
        ConfigEdit{"missing_layout", "mag/sky130_fd_sc_hd__nand2_1.mag", "mag/nokit_nand2_1.mag", "layout =",
                   "mag/nokit_nand2_1.mag"},
        ConfigEdit{"layout_not_mag", nand2_layout, "layout = \"tests/cases/extract/nand2.v\"\n", "layout =",
                   "must be a Magic .mag file or a GDS library .gds: "},
        ConfigEdit{"unknown_key", "magic = \"magic\"\n", "magic = \"magic\"\nmagik = \"magic\"\n", "magik",
                   "unknown key 'magik' in [extract]"},
        ConfigEdit{"missing_key", "netgen_setup = \"$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl\"\n", "",
                   "[extract]", "[extract] has no 'netgen_setup'"},
        ConfigEdit{"empty_program", "netgen = \"netgen\"", "netgen = \" \"", "netgen =", "'netgen' is empty"},
        ConfigEdit{"kit_cell_without_layout", nand2_extracted,
                   "extracted = \"${OMLEAK_TEST_OUT}/extract/sky130_fd_sc_hd__nand2_1.spice\"\n\n"
                   "[[cell]] # inverter\nname = \"sky130_fd_sc_hd__inv_1\"\nkit = true\ninputs = [\"A\"]\n"
                   "outputs = [{ pin = \"Y\", function = \"!A\" }]\n",
                   "[[cell]] # inverter", "give every kit cell a layout or none"},
        ConfigEdit{"shared_extracted_view", nand2_extracted,
                   "extracted = \"${OMLEAK_TEST_OUT}/extract/sky130_fd_sc_hd__nand2_1.spice\"\n\n"
                   "[[cell]]\nname = \"sky130_fd_sc_hd__inv_1\"\nkit = true\ninputs = [\"A\"]\n"
                   "outputs = [{ pin = \"Y\", function = \"!A\" }]\n"
                   "layout = \"$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__inv_1.mag\"\n"
                   "extracted = \"${OMLEAK_TEST_OUT}/extract/sky130_fd_sc_hd__nand2_1.spice\" # shared\n",
                   "# shared", "name the same extracted view"}};

INSTANTIATE_TEST_SUITE_P(
    Cases, ExtractConfigRefused, testing::ValuesIn(config_edits),
    [](const testing::TestParamInfo<ConfigEdit>& info) { return std::string(info.param.name); });
