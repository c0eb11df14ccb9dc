// Leakage devices of each state of inv_1, buf_1 and nand2_1, in both views
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <sys/wait.h>
#include <unistd.h>
#include <iostream>
#include <string>
#include <vector>

#include "extraction/detail.h"
#include "util/error.h"
#include "util/files.h"

using namespace omleak;
using namespace omleak::extraction;

namespace {

// Device lines as Magic's ext2spice writes them for the kit layouts, with geometry in microns
const std::string inv_extracted =
    ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
    "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15\n"
    "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15\n"
    ".ends\n";

const std::string buf_extracted =
    ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n"
    "X0 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.11455 pd=1.08 as=0.2054 ps=2.1 w=0.79 l=0.15\n"
    "X1 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1352 pd=1.56 as=0.0754 ps=0.81 w=0.52 l=0.15\n"
    "X2 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2054 pd=2.1 as=0.11455 ps=1.08 w=0.79 l=0.15\n"
    "X3 VGND A a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0754 pd=0.81 as=0.1352 ps=1.56 w=0.52 l=0.15\n"
    ".ends\n";

const std::string nand2_extracted =
    ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n"
    "X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15\n"
    "X1 Y A a_113_47# VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15\n"
    "X2 a_113_47# B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15\n"
    "X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15\n"
    "C0 Y VPWR 0.21151f\n"
    "C1 VPWR VNB 0.36319f\n"
    ".ends\n";

// The netlist of record, from the kit's own SPICE
View record_view(const std::string& cell) {
  const char* pdk = std::getenv("PDK_ROOT");
  if (!pdk) throw Error("PDK_ROOT is not set, so the kit's SPICE cannot be read");
  std::string file = std::string(pdk) + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
  return read_view(read_text(file), file, cell);
}

// Each state's groups as "X2 X3 stack" words, one list per state
std::vector<std::vector<std::string>> groups_of(const View& view, const std::vector<std::string>& inputs) {
  std::vector<std::vector<std::string>> result;
  for (const State& state : cell_states(inputs)) {
    StateDevices devices = leak_groups(view.devices, known_levels(inputs, state.levels), view.file);
    std::vector<std::string> texts;
    for (const auto& group : devices.groups) texts.push_back(group_text(view, group));
    std::cout << "extraction:   " << view.subckt << " " << state.when << ":";
    for (const auto& text : texts) std::cout << " [" << text << "]";
    std::cout << "\n";
    result.push_back(texts);
  }
  return result;
}

using Groups = std::vector<std::vector<std::string>>;

}  // namespace

TEST(ExtractionGroups, Inverter) {
  std::cout << "extraction: grouping the leakage devices of inv_1, record then extracted\n";
  View record = record_view("sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(groups_of(record, {"A"}), (Groups{{"X0 channel"}, {"X1 channel"}}));
  View extracted = read_view(inv_extracted, "inv.spice", "sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(groups_of(extracted, {"A"}), (Groups{{"X0 channel"}, {"X1 channel"}}));
}

TEST(ExtractionGroups, Buffer) {
  std::cout << "extraction: grouping the leakage devices of buf_1, one off device in each stage\n";
  View record = record_view("sky130_fd_sc_hd__buf_1");
  EXPECT_EQ(groups_of(record, {"A"}), (Groups{{"X2 channel", "X3 channel"}, {"X0 channel", "X1 channel"}}));
  View extracted = read_view(buf_extracted, "buf.spice", "sky130_fd_sc_hd__buf_1");
  EXPECT_EQ(groups_of(extracted, {"A"}), (Groups{{"X2 channel", "X3 channel"}, {"X0 channel", "X1 channel"}}));

  // The record's X2 and the extracted X3 are the first stage's nfet
  EXPECT_EQ(record.devices[2].gate, "a");
  EXPECT_EQ(extracted.devices[3].gate, "a");
  EXPECT_FALSE(extracted.devices[3].pfet);
}

TEST(ExtractionGroups, Nand2StackAndJunction) {
  std::cout << "extraction: grouping the leakage devices of nand2_1, with the stack of !A&!B\n";
  View record = record_view("sky130_fd_sc_hd__nand2_1");
  EXPECT_EQ(groups_of(record, {"A", "B"}),
            (Groups{{"X2 X3 stack"}, {"X3 channel"}, {"X2 channel", "X3 junction"}, {"X0 channel", "X1 channel"}}));
  View extracted = read_view(nand2_extracted, "nand2.spice", "sky130_fd_sc_hd__nand2_1");
  EXPECT_EQ(groups_of(extracted, {"A", "B"}),
            (Groups{{"X1 X2 stack"}, {"X1 channel"}, {"X1 junction", "X2 channel"}, {"X0 channel", "X3 channel"}}));
}

TEST(ExtractionGroups, ProbeKeepsDrainAndSourceWithTheirGeometry) {
  std::cout << "extraction: writing the extracted stack of nand2 !A&!B with Magic's drain and source\n";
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

TEST(ExtractionGroups, ViewsDropCapacitorsAndRefuseResistors) {
  std::cout << "extraction: a DC view keeps its transistors, drops capacitors and refuses a resistor\n";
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

TEST(ExtractionGroups, CommandRefusesAMissingTableOrView) {
  const char* bin = std::getenv("OMLEAK_BIN");
  ASSERT_TRUE(bin && *bin) << "OMLEAK_BIN is not set; run through ctest or set it to the built omleak";
  fs::path folder = fs::path(OMLEAK_BINARY_DIR) / ("extraction_cli-" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  write_atomic(folder / "nand2.spice", nand2_extracted);
  auto run = [&](const std::string& arguments) {
    std::string command = std::string(bin) + " --root " + OMLEAK_SOURCE_DIR + " --out " + folder.string() +
                          " extraction --report " + (folder / "report.md").string() + " " + arguments + " 2> " +
                          (folder / "err.txt").string();
    int status = std::system(command.c_str());
    return std::make_pair(WIFEXITED(status) ? WEXITSTATUS(status) : -1, read_text(folder / "err.txt"));
  };

  std::cout << "extraction: omleak extraction without its predictions table must fail and name it\n";
  auto [code, err] = run("--view sky130_fd_sc_hd__nand2_1=" + (folder / "nand2.spice").string() +
                         " --predictions " + (folder / "none.tsv").string());
  EXPECT_EQ(code, 2);
  EXPECT_NE(err.find((folder / "none.tsv").string()), std::string::npos) << err;
  EXPECT_FALSE(fs::exists(folder / "report.md"));

  std::cout << "extraction: a view of a cell the configuration lacks must fail\n";
  auto [unknown_code, unknown_err] = run("--view nokit=" + (folder / "nand2.spice").string());
  EXPECT_EQ(unknown_code, 2);
  EXPECT_NE(unknown_err.find("nokit"), std::string::npos) << unknown_err;

  std::cout << "extraction: a missing DC view must fail and name it\n";
  auto [view_code, view_err] = run("--view sky130_fd_sc_hd__nand2_1=" + (folder / "absent.spice").string());
  EXPECT_EQ(view_code, 2);
  EXPECT_NE(view_err.find((folder / "absent.spice").string()), std::string::npos) << view_err;
}
