// Switch-level leakage paths of a cell
#include <gtest/gtest.h>

#include <map>
#include <string>
#include <vector>

#include "calibrate/detail.h"
#include "util/error.h"

using namespace omleak;
using namespace omleak::calibrate;

namespace {

// The kit's nand2_1 netlist, as its SPICE writes it
const std::string nand2 =
    ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n"
    "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
    "X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
    "X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
    "X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u\n"
    "+ l=150000u\n"
    ".ends\n";

const std::string buf =
    ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n"
    "X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u\n"
    "X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u\n"
    "X2 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u\n"
    "X3 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u\n"
    ".ends\n";

std::map<std::string, int> state(std::map<std::string, int> inputs) {
  inputs["VPWR"] = inputs["VPB"] = 1;
  inputs["VGND"] = inputs["VNB"] = 0;
  return inputs;
}

}  // namespace

TEST(CalibrateDevices, ParsesTransistorsWithContinuations) {
  std::vector<Device> devices = parse_devices(nand2, "cells.spice", 100);
  ASSERT_EQ(devices.size(), 4u);
  EXPECT_EQ(devices[3].name, "X3");
  EXPECT_EQ(devices[3].drain, "a_113_47#");
  EXPECT_EQ(devices[3].gate, "a");
  EXPECT_EQ(devices[3].source, "y");
  EXPECT_EQ(devices[3].parameters, "w=650000u l=150000u");
  EXPECT_EQ(devices[3].line, 104);
  EXPECT_TRUE(devices[0].pfet);
  EXPECT_FALSE(devices[2].pfet);
  EXPECT_EQ(device_kind(devices[0]), "sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u");
  EXPECT_EQ(twin_kind(devices[0]), "sky130_fd_pr__pfet_01v8 w=1e+06u l=150000u");
  EXPECT_EQ(twin_kind(devices[2]), "");
}

TEST(CalibrateDevices, OtherElementsFail) {
  EXPECT_THROW(parse_devices(".subckt c A Y\nR1 A Y 1k\n.ends\n", "cells.spice", 1), Error);
  EXPECT_THROW(parse_devices(".subckt c A Y\nX1 A Y sky130_fd_pr__res_generic_po w=1\n.ends\n", "cells.spice", 1),
               Error);
  EXPECT_THROW(parse_devices(".subckt c A Y\nX1 A Y A Y sky130_fd_pr__cap_mim w=1\n.ends\n", "cells.spice", 1), Error);
  EXPECT_THROW(parse_devices(".subckt c A Y\n.ends\n", "cells.spice", 1), Error);
}

TEST(CalibrateDevices, CapacitorsOfAnExtractedViewAreSkipped) {
  std::string view =
      ".subckt c A VGND VNB Y\n"
      "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15\n"
      "C0 A VGND 0.00949f\n"
      "C1 Y VNB 0.1948f\n"
      ".ends\n";
  std::vector<Device> devices = parse_devices(view, "extract/c.spice", 3);
  ASSERT_EQ(devices.size(), 1u);
  EXPECT_EQ(devices[0].line, 4);
  EXPECT_EQ(devices[0].parameters, "ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15");

  // A resistor left in the view still fails
  EXPECT_THROW(parse_devices(view + "R0 Y Y.t0 10\n", "extract/c.spice", 3), Error);
}

TEST(CalibrateDevices, Nand2PathsPerState) {
  std::vector<Device> devices = parse_devices(nand2, "cells.spice", 1);

  // Output low: both pfets off with VDD across them
  auto low = leak_paths(devices, state({{"A", 1}, {"B", 1}}), "cells.spice");
  ASSERT_TRUE(low);
  EXPECT_EQ(low->channels, (std::vector<size_t>{0, 1}));
  EXPECT_TRUE(low->junctions.empty());

  // A high, B low: X2 off below the stack node, which X3 holds at VDD over the pwell
  auto a_high = leak_paths(devices, state({{"A", 1}, {"B", 0}}), "cells.spice");
  ASSERT_TRUE(a_high);
  EXPECT_EQ(a_high->channels, (std::vector<size_t>{2}));
  EXPECT_EQ(a_high->junctions, (std::vector<size_t>{3}));

  // B high, A low: X3 off above a grounded stack node
  auto b_high = leak_paths(devices, state({{"A", 0}, {"B", 1}}), "cells.spice");
  ASSERT_TRUE(b_high);
  EXPECT_EQ(b_high->channels, (std::vector<size_t>{3}));
  EXPECT_TRUE(b_high->junctions.empty());

  // Both low: a stack of two off devices has no estimate
  EXPECT_FALSE(leak_paths(devices, state({{"A", 0}, {"B", 0}}), "cells.spice"));
}

TEST(CalibrateDevices, TwoStagesSpreadThroughTheInnerNet) {
  std::vector<Device> devices = parse_devices(buf, "cells.spice", 1);
  auto high = leak_paths(devices, state({{"A", 1}}), "cells.spice");
  ASSERT_TRUE(high);
  EXPECT_EQ(high->channels, (std::vector<size_t>{0, 1}));
  auto low = leak_paths(devices, state({{"A", 0}}), "cells.spice");
  ASSERT_TRUE(low);
  EXPECT_EQ(low->channels, (std::vector<size_t>{2, 3}));
}

TEST(CalibrateDevices, UnknownInputOrShortFails) {
  std::vector<Device> devices = parse_devices(nand2, "cells.spice", 1);
  EXPECT_FALSE(leak_paths(devices, state({{"A", 1}}), "cells.spice"));

  // An output forced against its pull-up
  EXPECT_THROW(leak_paths(devices, state({{"A", 0}, {"B", 0}, {"Y", 0}}), "cells.spice"), Error);
}
