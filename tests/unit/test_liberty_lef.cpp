// LEF area tests
#include <cstdlib>
#include <string>

#include <gtest/gtest.h>

#include "liberty/liberty.h"
#include "util/error.h"
#include "util/files.h"

using namespace omleak;

namespace {

fs::path kit_lef() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw Error("PDK_ROOT is not set, so the kit LEF cannot be read");
  return fs::path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
}

fs::path case_lef() {
  return fs::path(OMLEAK_SOURCE_DIR) / "tests/cases/liberty/no_size.lef";
}

std::string message_of(const fs::path& lef, const std::string& macro) {
  try {
    read_lef_area(lef, macro);
  } catch (const Error& error) {
    return error.what();
  }
  return "no error";
}

}  // namespace

TEST(LibertyLef, KitCells) {
  EXPECT_NEAR(read_lef_area(kit_lef(), "sky130_fd_sc_hd__inv_1"), 3.7536, 1e-12);
  EXPECT_NEAR(read_lef_area(kit_lef(), "sky130_fd_sc_hd__nand2_1"), 3.7536, 1e-12);
  EXPECT_NEAR(read_lef_area(kit_lef(), "sky130_fd_sc_hd__nand2_2"), 6.256, 1e-12);
}

TEST(LibertyLef, MissingMacro) {
  // A prefix of a macro name is not the macro
  std::string message = message_of(kit_lef(), "sky130_fd_sc_hd__inv");
  EXPECT_NE(message.find("sky130_fd_sc_hd.lef:"), std::string::npos) << message;
  EXPECT_NE(message.find("MACRO sky130_fd_sc_hd__inv"), std::string::npos) << message;
}

TEST(LibertyLef, CaseFile) {
  EXPECT_NEAR(read_lef_area(case_lef(), "sized_cell"), 6.256, 1e-12);

  std::string message = message_of(case_lef(), "unsized_cell");
  EXPECT_NE(message.find("no_size.lef:8:"), std::string::npos) << message;
  EXPECT_NE(message.find("no SIZE"), std::string::npos) << message;

  message = message_of(case_lef(), "bad_size_cell");
  EXPECT_NE(message.find("no_size.lef:16:"), std::string::npos) << message;

  message = message_of(fs::path(OMLEAK_SOURCE_DIR) / "tests/cases/liberty/absent.lef", "sized_cell");
  EXPECT_NE(message.find("absent.lef"), std::string::npos) << message;
}
