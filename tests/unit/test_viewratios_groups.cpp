// Leakage devices of each state of inv_1, buf_1 and nand2_1, in both views
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <sys/wait.h>
#include <unistd.h>
#include <iostream>
#include <string>
#include <vector>

#include "util/error.h"
#include "util/files.h"
#include "viewratios/detail.h"
#include "viewratios_cells.h"

using namespace omleak;
using namespace omleak::viewratios;

namespace {

// Each state's groups as "X2 X3 stack" words, one list per state
std::vector<std::vector<std::string>> groups_of(const View& view, const std::vector<std::string>& inputs) {
  std::vector<std::vector<std::string>> result;
  for (const State& state : cell_states(inputs)) {
    StateDevices devices = leak_groups(view.devices, known_levels(inputs, state.levels), view.file);
    std::vector<std::string> texts;
    for (const auto& group : devices.groups) texts.push_back(group_text(view, group));
    std::cout << "view ratios:   " << view.subckt << " " << state.when << ":";
    for (const auto& text : texts) std::cout << " [" << text << "]";
    std::cout << "\n";
    result.push_back(texts);
  }
  return result;
}

using Groups = std::vector<std::vector<std::string>>;

}  // namespace

TEST(ViewRatioGroups, Inverter) {
  std::cout << "view ratios: grouping the leakage devices of inv_1, record then extracted\n";
  View record = record_view("sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(groups_of(record, {"A"}), (Groups{{"X0 channel"}, {"X1 channel"}}));
  View extracted = read_view(inv_extracted, "inv.spice", "sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(groups_of(extracted, {"A"}), (Groups{{"X0 channel"}, {"X1 channel"}}));
}

TEST(ViewRatioGroups, Buffer) {
  std::cout << "view ratios: grouping the leakage devices of buf_1, one off device in each stage\n";
  View record = record_view("sky130_fd_sc_hd__buf_1");
  EXPECT_EQ(groups_of(record, {"A"}), (Groups{{"X2 channel", "X3 channel"}, {"X0 channel", "X1 channel"}}));
  View extracted = read_view(buf_extracted, "buf.spice", "sky130_fd_sc_hd__buf_1");
  EXPECT_EQ(groups_of(extracted, {"A"}), (Groups{{"X2 channel", "X3 channel"}, {"X0 channel", "X1 channel"}}));

  // The record's X2 and the extracted X3 are the first stage's nfet
  EXPECT_EQ(record.devices[2].gate, "a");
  EXPECT_EQ(extracted.devices[3].gate, "a");
  EXPECT_FALSE(extracted.devices[3].pfet);
}

TEST(ViewRatioGroups, Nand2StackAndJunction) {
  std::cout << "view ratios: grouping the leakage devices of nand2_1, with the stack of !A&!B\n";
  View record = record_view("sky130_fd_sc_hd__nand2_1");
  EXPECT_EQ(groups_of(record, {"A", "B"}),
            (Groups{{"X2 X3 stack"}, {"X3 channel"}, {"X2 channel", "X3 junction"}, {"X0 channel", "X1 channel"}}));
  View extracted = read_view(nand2_extracted, "nand2.spice", "sky130_fd_sc_hd__nand2_1");
  EXPECT_EQ(groups_of(extracted, {"A", "B"}),
            (Groups{{"X1 X2 stack"}, {"X1 channel"}, {"X1 junction", "X2 channel"}, {"X0 channel", "X3 channel"}}));
}

TEST(ViewRatioGroups, ProbeKeepsDrainAndSourceWithTheirGeometry) {
  std::cout << "view ratios: writing the extracted stack of nand2 !A&!B with Magic's drain and source\n";
  View extracted = read_view(nand2_extracted, "nand2.spice", "sky130_fd_sc_hd__nand2_1");
  StateDevices state = leak_groups(extracted.devices, known_levels({"A", "B"}, {0, 0}), extracted.file);
  ASSERT_EQ(state.groups.size(), 1u);
  verify::Probe probe = group_probe(7, "nand2 !A&!B extracted", extracted, state, state.groups[0]);
  std::cout << probe.instance;
  EXPECT_EQ(probe.instance,
            "* nand2 !A&!B extracted X1 X2 stack\n"
            "x7_0 h7 l7 n7_0 l7 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15\n"
            "x7_1 n7_0 l7 l7 l7 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15\n"
            "vh7 h7 0 DC {vdd}\n"
            "vl7 l7 0 DC 0\n");
  ASSERT_EQ(probe.sources.size(), 2u);
  EXPECT_TRUE(probe.sources[0].high);
  EXPECT_FALSE(probe.sources[1].high);
}

TEST(ViewRatioGroups, ViewsDropCapacitorsAndRefuseResistors) {
  std::cout << "view ratios: a DC view keeps its transistors, drops capacitors and refuses a resistor\n";
  View view = read_view(nand2_extracted, "nand2.spice", "sky130_fd_sc_hd__nand2_1");
  EXPECT_EQ(view.devices.size(), 4u);
  EXPECT_EQ(view.devices[1].line, 3);

  std::string resistor = nand2_extracted;
  resistor.insert(resistor.find("C0 "), "R0 Y Y.t1 140.53\n");
  try {
    read_view(resistor, "rc.spice", "sky130_fd_sc_hd__nand2_1");
    FAIL() << "a resistor was accepted";
  } catch (const Error& error) {
    EXPECT_EQ(std::string(error.what()), "rc.spice:6: resistor R0 in a DC view, where every resistor is shorted");
  }
  EXPECT_THROW(read_view(nand2_extracted, "nand2.spice", "nokit"), Error);
}

TEST(ViewRatioGroups, CommandRefusesAMissingTableOrView) {
  const char* bin = std::getenv("OMLEAK_BIN");
  ASSERT_TRUE(bin && *bin) << "OMLEAK_BIN is not set; run through ctest or set it to the built omleak";
  fs::path folder = fs::path(OMLEAK_BINARY_DIR) / ("viewratios_cli-" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  write_atomic(folder / "nand2.spice", nand2_extracted);
  auto run = [&](const std::string& arguments) {
    std::string command = std::string(bin) + " --root " + OMLEAK_SOURCE_DIR + " --out " + folder.string() +
                          " view-ratios --report " + (folder / "report.md").string() + " " + arguments + " 2> " +
                          (folder / "err.txt").string();
    int status = std::system(command.c_str());
    return std::make_pair(WIFEXITED(status) ? WEXITSTATUS(status) : -1, read_text(folder / "err.txt"));
  };

  std::cout << "view ratios: omleak view-ratios without its predictions table must fail and name it\n";
  auto [code, err] = run("--view sky130_fd_sc_hd__nand2_1=" + (folder / "nand2.spice").string() +
                         " --predictions " + (folder / "none.tsv").string());
  EXPECT_EQ(code, 2);
  EXPECT_NE(err.find((folder / "none.tsv").string()), std::string::npos) << err;
  EXPECT_FALSE(fs::exists(folder / "report.md"));

  std::cout << "view ratios: a view of a cell the configuration lacks must fail\n";
  auto [unknown_code, unknown_err] = run("--view nokit=" + (folder / "nand2.spice").string());
  EXPECT_EQ(unknown_code, 2);
  EXPECT_NE(unknown_err.find("nokit"), std::string::npos) << unknown_err;

  std::cout << "view ratios: a missing DC view must fail and name it\n";
  auto [view_code, view_err] = run("--view sky130_fd_sc_hd__nand2_1=" + (folder / "absent.spice").string());
  EXPECT_EQ(view_code, 2);
  EXPECT_NE(view_err.find((folder / "absent.spice").string()), std::string::npos) << view_err;
}
