// Subcircuit reader tests
#include <gtest/gtest.h>

#include <cstdlib>
#include <functional>
#include <ostream>

#include "netlist/netlist.h"
#include "util/error.h"
#include "util/files.h"

using namespace omleak;

namespace {

const fs::path source_dir = OMLEAK_SOURCE_DIR;
const fs::path case_dir = source_dir / "tests/cases/netlist";

fs::path kit_spice() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) return {};
  return fs::path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
}

int marked_line(const fs::path& file) {
  std::vector<std::string> lines = split_lines(read_text(file));
  for (size_t i = 0; i < lines.size(); ++i)
    if (lines[i].find("the error names this line") != std::string::npos) return static_cast<int>(i) + 1;
  return 0;
}

std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const Error& error) {
    return error.what();
  }
  return "no Error was thrown";
}

std::string place(const fs::path& file, int line) { return file.string() + ":" + std::to_string(line) + ": "; }

}  // namespace

TEST(NetlistSubckt, KitPortOrders) {
  fs::path file = kit_spice();
  ASSERT_FALSE(file.empty()) << "PDK_ROOT is not set";

  Subckt inverter = read_subckt(file, "sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(inverter.name, "sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(inverter.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  EXPECT_EQ(inverter.file, file);
  EXPECT_GT(inverter.line, 0);
  EXPECT_EQ(split_lines(read_text(file))[inverter.line - 1].rfind(".subckt sky130_fd_sc_hd__inv_1 ", 0), 0u);

  Subckt buffer = read_subckt(file, "sky130_fd_sc_hd__buf_1");
  EXPECT_EQ(buffer.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "X"}));

  Subckt nand2 = read_subckt(file, "sky130_fd_sc_hd__nand2_1");
  EXPECT_EQ(nand2.ports, (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}));
}

TEST(NetlistSubckt, NameIsCaseInsensitive) {
  fs::path file = kit_spice();
  ASSERT_FALSE(file.empty()) << "PDK_ROOT is not set";
  Subckt inverter = read_subckt(file, "SKY130_FD_SC_HD__INV_1");
  EXPECT_EQ(inverter.name, "sky130_fd_sc_hd__inv_1");
}

TEST(NetlistSubckt, OwnCellPortOrder) {
  Subckt nand4 = read_subckt(source_dir / "cells/omleak_nand4_1.spice", "omleak_nand4_1");
  EXPECT_EQ(nand4.ports, (std::vector<std::string>{"A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  EXPECT_EQ(nand4.line, 2);
}

TEST(NetlistSubckt, ContinuationLinesJoined) {
  fs::path file = case_dir / "continuation.spice";
  Subckt nand2 = read_subckt(file, "omleak_case_nand2");
  EXPECT_EQ(nand2.name, "omleak_case_nand2");
  EXPECT_EQ(nand2.ports, (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  EXPECT_EQ(nand2.line, 2);
}

TEST(NetlistSubckt, MissingFileThrows) {
  fs::path file = case_dir / "nokit.spice";
  std::string message = error_of([&] { read_subckt(file, "nokit_inv_1"); });
  EXPECT_EQ(message.rfind(file.string() + ":", 0), 0u) << message;
}

TEST(NetlistSubckt, MissingSubcktThrows) {
  fs::path file = case_dir / "continuation.spice";
  std::string message = error_of([&] { read_subckt(file, "nokit_inv_1"); });
  int last = static_cast<int>(split_lines(read_text(file)).size());
  EXPECT_EQ(message.rfind(place(file, last), 0), 0u) << message;
  EXPECT_NE(message.find("nokit_inv_1"), std::string::npos) << message;
}

// Garbled netlists, each with its faulty line marked
struct SubcktCase {
  const char* file;
  const char* name;
  const char* fragment;
};

std::ostream& operator<<(std::ostream& out, const SubcktCase& garbled) { return out << garbled.file; }

class NetlistGarbled : public testing::TestWithParam<SubcktCase> {};

TEST_P(NetlistGarbled, ThrowsAtMarkedLine) {
  fs::path file = case_dir / GetParam().file;
  int line = marked_line(file);
  ASSERT_GT(line, 0);
  std::string message = error_of([&] { read_subckt(file, GetParam().name); });
  EXPECT_EQ(message.rfind(place(file, line), 0), 0u) << message;
  EXPECT_NE(message.find(GetParam().fragment), std::string::npos) << message;
}

INSTANTIATE_TEST_SUITE_P(
    Cases, NetlistGarbled,
    testing::Values(SubcktCase{"no_ends.spice", "omleak_case_nand2", "no .ends before the .subckt on line 8"},
                    SubcktCase{"no_ends_at_end.spice", "omleak_case_nand2", "no .ends before the end of the file"},
                    SubcktCase{"end_before_ends.spice", "omleak_case_inv", "no .ends before the .end on line 5"},
                    SubcktCase{"leading_continuation.spice", "omleak_case_nand2", "no line to continue"},
                    SubcktCase{"defined_twice.spice", "omleak_case_inv", "defined again (first on line 2)"}),
    [](const testing::TestParamInfo<SubcktCase>& info) {
      std::string name = info.param.file;
      return name.substr(0, name.find('.'));
    });
