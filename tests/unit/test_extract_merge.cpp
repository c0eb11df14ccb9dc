// Magic netlist reader and DC view tests
#include <gtest/gtest.h>

#include <iostream>
#include <set>

#include "extract/extract.h"
#include "util/error.h"
#include "util/files.h"

using namespace omleak;

namespace {

const fs::path merge_cases = fs::path(OMLEAK_SOURCE_DIR) / "tests/cases/extract";
const fs::path merge_scratch = fs::path(OMLEAK_BINARY_DIR) / "extract_merge";
const std::string nand2 = "sky130_fd_sc_hd__nand2_1";

// Statement lines of a DC view, without comments
std::vector<std::vector<std::string>> statements_of(const std::string& text) {
  std::vector<std::vector<std::string>> statements;
  for (const std::string& line : split_lines(text)) {
    std::vector<std::string> words = split_ws(line);
    if (!words.empty() && words[0][0] != '*') statements.push_back(words);
  }
  return statements;
}

fs::path write_case(const std::string& name, const std::string& text) {
  fs::path file = merge_scratch / name;
  write_atomic(file, text);
  return file;
}

DcView shorted(const std::string& name, const std::string& text) {
  return short_resistors(read_magic_netlist(write_case(name, text), "cell"));
}

// Node names of the devices and capacitors of a DC view
std::set<std::string> nodes_of(const DcView& view) {
  std::set<std::string> nodes;
  for (const auto& words : statements_of(view.text)) {
    char letter = static_cast<char>(std::tolower(static_cast<unsigned char>(words[0][0])));
    if (letter == 'x') {
      for (size_t i = 1; i + 1 < words.size() && words[i + 1].find('=') == std::string::npos; ++i)
        nodes.insert(words[i]);
    } else if (letter == 'c') {
      nodes.insert(words[1]);
      nodes.insert(words[2]);
    }
  }
  return nodes;
}

}  // namespace

TEST(ExtractMerge, KitNand2View) {
  std::cout << "short the resistors of the nand2_1 view that omleak extract wrote\n";
  MagicNetlist rc = read_magic_netlist(merge_cases / "nand2_rc.spice", nand2);
  EXPECT_EQ(rc.ports, (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  EXPECT_EQ(rc.devices.size(), 4u);
  EXPECT_EQ(rc.transistors(), 4);
  EXPECT_EQ(rc.resistors.size(), 22u);
  EXPECT_EQ(rc.capacitors.size(), 40u);

  DcView view = short_resistors(rc);
  std::cout << view.text;
  EXPECT_EQ(view.devices, 4);
  EXPECT_EQ(view.resistors, 22);
  EXPECT_EQ(view.capacitors + view.dropped, 40);

  // Check each statement
  auto statements = statements_of(view.text);
  ASSERT_GE(statements.size(), 2u);
  EXPECT_EQ(statements.front(),
            (std::vector<std::string>{".subckt", nand2, "A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  EXPECT_EQ(statements.back(), std::vector<std::string>{".ends"});
  int devices = 0;
  for (const auto& words : statements) {
    EXPECT_NE(std::tolower(static_cast<unsigned char>(words[0][0])), 'r') << "a resistor is left: " << words[0];
    if (words[0] == "X1") {
      ++devices;
      EXPECT_EQ(words, (std::vector<std::string>{"X1", "Y", "A", "a_113_47", "VNB", "sky130_fd_pr__nfet_01v8", "ad=0.169",
                                          "pd=1.82", "as=0.08775", "ps=0.92", "w=0.65", "l=0.15", "nrd=0",
                                          "nrs=0"}));
    }
  }
  EXPECT_EQ(devices, 1);
  EXPECT_EQ(nodes_of(view), (std::set<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y", "a_113_47"}));
  EXPECT_EQ(split_lines(view.text).front().rfind("* DC view of " + nand2 + " written by omleak extract from ", 0), 0u);
  EXPECT_NE(split_lines(view.text).front().find("shorted for DC"), std::string::npos);
}

TEST(ExtractMerge, LargeResistorsAreShortedToo) {
  std::cout << "short resistors of 10 kohm and 1 Mohm, the smallest being 10 kohm\n";
  DcView view = shorted("large.spice",
                        ".subckt cell A Y VGND VNB\n"
                        "X0 Y.t0 A.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.15\n"
                        "R0 A A.t0 10k\n"
                        "R1 Y.t0 Y 1meg\n"
                        "R2 VGND.t0 VGND 10000\n"
                        "C0 Y.t0 VNB 0.1f\n"
                        ".ends\n");
  EXPECT_EQ(view.resistors, 3);
  EXPECT_EQ(nodes_of(view), (std::set<std::string>{"A", "Y", "VGND", "VNB"}));
  EXPECT_NE(view.text.find("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.15 nrd=0 nrs=0\n"),
            std::string::npos)
      << view.text;
  EXPECT_NE(view.text.find("C0 VNB Y 0.1f\n"), std::string::npos) << view.text;
}

// The kit's wrapper adds nrd*rsh in series with each terminal, whose round-off upsets a cold stack node
TEST(ExtractMerge, DiffusionResistanceIsShorted) {
  std::cout << "set nrd and nrs of every transistor to 0, and leave other devices as written\n";
  DcView view = shorted("diffusion.spice",
                        ".subckt cell A Y VPB VNB\n"
                        "X0 Y A VNB VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.15\n"
                        "X1 Y A VPB VPB sky130_fd_pr__pfet_01v8_hvt NRD=2.5 w=1 nrs=0.3 l=0.15\n"
                        "M2 Y A VNB VNB nmos w=0.65 l=0.15\n"
                        "X3 A Y VNB VNB sky130_fd_pr__res_xhigh_po w=0.35 l=1\n"
                        ".ends\n");
  EXPECT_EQ(view.devices, 4);
  EXPECT_NE(view.text.find("X0 Y A VNB VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.15 nrd=0 nrs=0\n"),
            std::string::npos)
      << view.text;
  EXPECT_NE(view.text.find("X1 Y A VPB VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nrd=0 nrs=0\n"), std::string::npos)
      << view.text;
  EXPECT_NE(view.text.find("M2 Y A VNB VNB nmos w=0.65 l=0.15 nrd=0 nrs=0\n"), std::string::npos) << view.text;
  EXPECT_NE(view.text.find("X3 A Y VNB VNB sky130_fd_pr__res_xhigh_po w=0.35 l=1\n"), std::string::npos) << view.text;
}

TEST(ExtractMerge, CollapsedCapacitorIsDropped) {
  std::cout << "drop a capacitor whose two nodes one resistor joins\n";
  DcView view = shorted("collapse.spice",
                        ".subckt cell A Y VNB\n"
                        "X0 Y.t0 A n.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.1\n"
                        "X1 n.t1 A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1\n"
                        "R0 Y Y.t0 25.5\n"
                        "R1 n.t0 n.t1 49.8\n"
                        "C0 Y.t0 Y 0.2f\n"
                        "C1 n.t0 n.t1 0.1f\n"
                        "C2 n.t0 VNB 0.3f\n"
                        ".ends\n");
  EXPECT_EQ(view.capacitors, 1);
  EXPECT_EQ(view.dropped, 2);
  EXPECT_NE(view.text.find("C0 VNB n 0.3f\n"), std::string::npos) << view.text;
  EXPECT_EQ(view.text.find("C1 "), std::string::npos) << view.text;
  EXPECT_EQ(view.text.find("C2 "), std::string::npos) << view.text;
}

// Magic writes a coupling capacitor of value 0 below its threshold, as in the kit's a21oi_2 view
TEST(ExtractMerge, ZeroCapacitorIsDroppedAndCounted) {
  std::cout << "drop the capacitors of value 0 of a view and count them apart from the merged ones\n";
  DcView view = shorted("zero.spice",
                        ".subckt cell A1 B1 Y VNB\n"
                        "X0 Y.t0 A1 n VNB sky130_fd_pr__nfet_01v8 ad=0.1\n"
                        "X1 n B1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.1\n"
                        "R0 Y Y.t0 25.5\n"
                        "C0 Y.t0 Y 0.2f\n"
                        "C1 n VNB 0.3f\n"
                        "C2 B1 A1 0\n"
                        "C3 Y VNB 0.0f\n"
                        "C4 A1 VNB 1e-30\n"
                        ".ends\n");
  EXPECT_EQ(view.zero, 2);
  EXPECT_EQ(view.dropped, 1);
  EXPECT_EQ(view.capacitors, 2);
  EXPECT_NE(view.text.find("C0 A1 VNB 1e-30\n"), std::string::npos) << view.text;
  EXPECT_NE(view.text.find("C1 VNB n 0.3f\n"), std::string::npos) << view.text;
  EXPECT_EQ(view.text.find("B1 A1 0"), std::string::npos) << view.text;
  EXPECT_EQ(view.text.find("A1 B1 0"), std::string::npos) << view.text;
  EXPECT_NE(view.text.find("1 dropped because their nodes merged, 2 of value 0 dropped"), std::string::npos)
      << view.text;
}

// Magic writes some capacitors in an order that changes from run to run
TEST(ExtractMerge, CapacitorOrderDoesNotChangeTheView) {
  std::cout << "write the same view from two orders of the same capacitors\n";
  const std::string head =
      ".subckt cell A Y VNB\n"
      "X0 Y.t0 A VNB VNB sky130_fd_pr__nfet_01v8 ad=0.1\n"
      "R0 Y Y.t0 25.5\n";
  DcView first = shorted("order_a.spice", head + "C0 A Y.t0 0.2f\nC1 VNB A 0.1f\nC2 Y VNB 0.3f\n.ends\n");
  DcView second = shorted("order_b.spice", head + "C0 Y VNB 0.3f\nC1 Y.t0 A 0.2f\nC2 A VNB 0.1f\n.ends\n");
  auto body = [](const std::string& text) { return text.substr(text.find(".subckt")); };
  EXPECT_EQ(body(first.text), body(second.text));
  EXPECT_NE(first.text.find("C0 A VNB 0.1f\nC1 A Y 0.2f\nC2 VNB Y 0.3f\n"), std::string::npos) << first.text;
}

TEST(ExtractMerge, GroupNames) {
  std::cout << "name groups by port, then by a base name of their own, then by the smallest name\n";
  DcView view = shorted("names.spice",
                        ".subckt cell A VNB\n"
                        "X0 p.t1 A.t0 q.n0 VNB sky130_fd_pr__nfet_01v8 ad=0.1\n"
                        "X1 p.t2 A.t0 A.t5 VNB sky130_fd_pr__nfet_01v8 ad=0.1\n"
                        "X2 s.t0 A r.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.1\n"
                        "R0 A A.t0 5\n"
                        "R1 q.n0 q.t3 5\n"
                        "R2 s.t0 r.t1 5\n"
                        ".ends\n");
  std::cout << view.text;

  // A.t5 is not joined to the port, and p is split into two groups
  EXPECT_NE(view.text.find("X0 p.t1 A q VNB "), std::string::npos) << view.text;
  EXPECT_NE(view.text.find("X1 p.t2 A A.t5 VNB "), std::string::npos) << view.text;

  // s.t0 and r.t1 share no base, so their group takes the smaller name
  EXPECT_NE(view.text.find("X2 r.t1 A r.t0 VNB "), std::string::npos) << view.text;
}

TEST(ExtractMerge, ResistorJoiningTwoPortsFails) {
  fs::path file = write_case("ports.spice",
                             ".subckt cell A Y VNB\n"
                             "X0 Y A n VNB sky130_fd_pr__nfet_01v8 ad=0.1\n"
                             "R0 Y Y.t0 10\n"
                             "R1 Y.t0 A.t0 10\n"
                             "R2 A.t0 A 10\n"
                             ".ends\n");
  std::cout << "short " << file << ", where R2 joins port Y to port A\n";
  MagicNetlist rc = read_magic_netlist(file, "cell");
  try {
    short_resistors(rc);
    ADD_FAILURE() << "two ports were merged";
  } catch (const Error& error) {
    std::string message = error.what();
    std::cout << "  " << message << "\n";
    EXPECT_EQ(message.rfind(file.string() + ":5: ", 0), 0u) << message;
    EXPECT_NE(message.find("R2 joins ports"), std::string::npos) << message;
  }
}

// Garbled netlists, each with its faulty line marked by the word "marked"
struct GarbledNetlist {
  const char* name;
  const char* text;
  const char* fragment;
};

std::ostream& operator<<(std::ostream& out, const GarbledNetlist& garbled) { return out << garbled.name; }

class ExtractGarbled : public testing::TestWithParam<GarbledNetlist> {};

TEST_P(ExtractGarbled, FailsWithFileAndLine) {
  const GarbledNetlist& garbled = GetParam();
  fs::path file = write_case(std::string(garbled.name) + ".spice", garbled.text);
  int line = 0;
  auto lines = split_lines(garbled.text);
  for (size_t i = 0; i < lines.size(); ++i)
    if (lines[i].find("marked") != std::string::npos) line = static_cast<int>(i) + 1;
  ASSERT_GT(line, 0) << "the case marks no line";

  std::cout << "read " << file << ", expecting line " << line << " refused\n";
  try {
    read_magic_netlist(file, "cell");
    ADD_FAILURE() << "the garbled netlist was read";
  } catch (const Error& error) {
    std::string message = error.what();
    std::cout << "  " << message << "\n";
    std::string place = file.string() + ":" + std::to_string(line) + ": ";
    EXPECT_EQ(message.rfind(place, 0), 0u) << message << "\nexpected it to start with " << place;
    EXPECT_NE(message.find(garbled.fragment), std::string::npos) << message;
  }
}

INSTANTIATE_TEST_SUITE_P(
    Cases, ExtractGarbled,
    testing::Values(
        GarbledNetlist{"no_subckt", ".subckt other A\n.ends $ marked\n", "ends without .subckt cell"},
        GarbledNetlist{"no_ends", ".subckt cell A Y $ marked\nX0 Y A n VNB nfet ad=1\n", "has no .ends"},
        GarbledNetlist{"three_nodes", ".subckt cell A Y\nX0 Y A n nfet ad=1 $ marked\n.ends\n",
                       "needs four nodes and a model"},
        GarbledNetlist{"no_model", ".subckt cell A Y\nX0 Y A ad=1 $ marked\n.ends\n", "needs four nodes and a model"},
        GarbledNetlist{"resistor_one_node", ".subckt cell A Y\nR0 A 10 $ marked\n.ends\n", "resistor R0 needs two nodes"},
        GarbledNetlist{"resistor_no_value", ".subckt cell A Y\nR0 A A.t0 $ marked\n.ends\n",
                       "finite value above 0"},
        GarbledNetlist{"resistor_garbled_value", ".subckt cell A Y\nR0 A A.t0 1.2.3 $ marked\n.ends\n",
                       "finite value above 0"},
        GarbledNetlist{"resistor_zero", ".subckt cell A Y\nR0 A A.t0 0 $ marked\n.ends\n", "finite value above 0"},
        GarbledNetlist{"capacitor_negative", ".subckt cell A Y\nC0 A Y -0.1f $ marked\n.ends\n",
                       "capacitor C0 needs two nodes"},
        GarbledNetlist{"capacitor_infinite", ".subckt cell A Y\nC0 A Y 1e999 $ marked\n.ends\n",
                       "finite value of 0 or more"},
        GarbledNetlist{"capacitor_just_below_zero", ".subckt cell A Y\nC0 A Y -1e-30 $ marked\n.ends\n",
                       "finite value of 0 or more"},
        GarbledNetlist{"capacitor_no_value", ".subckt cell A Y\nC0 A Y $ marked\n.ends\n", "capacitor C0 needs two nodes"},
        GarbledNetlist{"capacitor_three_nodes", ".subckt cell A Y\nC0 A Y VNB 0.1f $ marked\n.ends\n",
                       "capacitor C0 needs two nodes"},
        GarbledNetlist{"unknown_letter", ".subckt cell A Y\nQ0 A Y VNB npn $ marked\n.ends\n",
                       "unknown element letter 'Q'"},
        GarbledNetlist{"parameter_without_value", ".subckt cell A Y\nX0 Y A n VNB nfet ad= $ marked\n.ends\n",
                       "'ad=' is not name=value"},
        GarbledNetlist{"word_after_parameters", ".subckt cell A Y\nX0 Y A n VNB nfet ad=1 pd $ marked\n.ends\n",
                       "'pd' follows the parameters"},
        GarbledNetlist{"control_line", ".subckt cell A Y\n.option scale=1 $ marked\n.ends\n", "control line"}),
    [](const testing::TestParamInfo<GarbledNetlist>& info) { return std::string(info.param.name); });
