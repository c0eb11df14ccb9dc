// Design totals against hand sums of written states, and OpenSTA's report
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <string>
#include <unistd.h>

#include "calibrate/calibrate.h"
#include "design/detail.h"
#include "util/error.h"
#include "util/files.h"

using namespace omleak;
using namespace omleak::design;

namespace {

const std::string source = OMLEAK_SOURCE_DIR;
const std::string cases = source + "/tests/cases/design/";
const std::string library = source + "/tests/cases/calibrate/own_tt_025C_1v80.lib";

Netlist two_cells() { return parse_netlist(read_text(cases + "two_cells.v"), cases + "two_cells.v"); }

std::map<std::string, CellModel> models() {
  calibrate::WrittenLibrary written = calibrate::read_written(library, {}, "omleak");
  return cell_models(written.cells, written.unit_w, library);
}

std::string sta_error(const std::string& text) {
  try {
    read_sta(text, "sta.log", {"both"}, two_cells());
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

const std::string good_sta =
    "omleak vector both\n"
    "Total                0.000000e+00 0.000000e+00 5.75000000e-12 5.75000000e-12 100.0%\n"
    " 0.000000e+00 0.000000e+00 5.50000000e-12 5.50000000e-12 u1\n"
    " 0.000000e+00 0.000000e+00 2.50000000e-13 2.50000000e-13 u2\n"
    "omleak end\n";

}  // namespace

TEST(DesignHand, WrittenStateSumOfTwoInstances) {
  Netlist netlist = two_cells();
  std::vector<Vector> vectors = read_vectors(read_text(cases + "two_cells.vectors"), "two_cells.vectors", netlist);

  // a=1 b=1: nand2 A&B 5.5e-3 nW, its output low puts the inverter in !A, 2.5e-4 nW
  LogicResult both = simulate(netlist, models(), vectors[0]);
  EXPECT_EQ(both.levels.at("n"), 0);
  EXPECT_EQ(both.levels.at("y"), 1);
  EXPECT_NEAR(both.total_w, 5.75e-12, 1e-20);

  // a=0 b=1: nand2 !A&B 2.2e-4 nW and the inverter in A, 3.75e-3 nW
  LogicResult b_only = simulate(netlist, models(), vectors[1]);
  EXPECT_NEAR(b_only.total_w, 3.97e-12, 1e-20);
}

TEST(DesignHand, UnknownCellFailsInTheLogicEvaluation) {
  Netlist netlist = parse_netlist(read_text(cases + "unknown_cell.v"), "unknown_cell.v");
  Vector vector{"both", {{"a", 1}, {"b", 1}}, 1};
  try {
    simulate(netlist, models(), vector);
    ADD_FAILURE() << "a cell that the library lacks was evaluated";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("cell nokit_inv_1 of instance u2 is not in the library"), std::string::npos)
        << error.what();
  }
}

TEST(DesignHand, OpenStaTotalEqualsTheHandSum) {
  // Run the project's OpenSTA script on the two-instance design
  std::string folder = std::string(OMLEAK_BINARY_DIR) + "/design_hand_" + std::to_string(::getpid());
  std::filesystem::create_directories(folder);
  {
    std::string vectors = folder + "/vectors.txt";
    write_atomic(vectors, "both {a} 1 {b} 1\nb_only {a} 0 {b} 1\n");
    std::string command = "DESIGN_LIB='" + library + "' DESIGN_NETLIST='" + cases + "two_cells.v' DESIGN_TOP=two_cells " +
                          "DESIGN_VECTORS='" + vectors + "' sta -no_init -no_splash -exit '" + source +
                          "/sta/design_power.tcl' > '" + folder + "/sta.log' 2>&1";
    ASSERT_EQ(std::system(command.c_str()), 0) << read_text(folder + "/sta.log");
  }
  std::vector<StaVector> report = read_sta(read_text(folder + "/sta.log"), folder + "/sta.log", {"both", "b_only"}, two_cells());
  ASSERT_EQ(report.size(), 2u);
  EXPECT_NEAR(report[0].total_w, 5.75e-12, 1e-17);
  EXPECT_NEAR(report[0].instances_w.at("u1"), 5.5e-12, 1e-17);
  EXPECT_NEAR(report[0].instances_w.at("u2"), 2.5e-13, 1e-18);
  EXPECT_NEAR(report[1].total_w, 3.97e-12, 1e-17);
}

TEST(DesignHand, ReadsAGoodReport) {
  std::vector<StaVector> report = read_sta(good_sta, "sta.log", {"both"}, two_cells());
  ASSERT_EQ(report.size(), 1u);
  EXPECT_DOUBLE_EQ(report[0].total_w, 5.75e-12);
}

TEST(DesignHand, IncompleteOrGarbledReportFails) {
  std::string no_end = good_sta.substr(0, good_sta.find("omleak end"));
  EXPECT_NE(sta_error(no_end).find("no end marker"), std::string::npos);

  std::string no_total = good_sta;
  no_total.erase(no_total.find("Total"), no_total.find('\n', no_total.find("Total")) - no_total.find("Total") + 1);
  EXPECT_NE(sta_error(no_total).find("no total"), std::string::npos);

  std::string no_u2 = good_sta;
  no_u2.erase(no_u2.find(" 0.000000e+00 0.000000e+00 2.5"), no_u2.find("u2\n") + 3 - no_u2.find(" 0.000000e+00 0.000000e+00 2.5"));
  EXPECT_NE(sta_error(no_u2).find("no row for instance u2"), std::string::npos) << sta_error(no_u2);

  std::string garbled = good_sta;
  garbled.replace(garbled.find("2.50000000e-13 2.5"), 14, "2.5x");
  EXPECT_NE(sta_error(garbled).find("sta.log:4"), std::string::npos) << sta_error(garbled);

  std::string warned = "Warning: something\n" + good_sta;
  EXPECT_NE(sta_error(warned).find("sta.log:1"), std::string::npos);

  EXPECT_NE(sta_error("omleak vector other\nomleak end\n").find("vector other where both was due"), std::string::npos);
}
