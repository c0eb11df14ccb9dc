// ngspice log parser tests
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "sim/sim.h"
#include "sim_cells.h"
#include "util/error.h"
#include "util/files.h"

using namespace omleak;

namespace {

const std::string cases = std::string(OMLEAK_SOURCE_DIR) + "/tests/cases/sim/";

class SimLog : public ::testing::Test {
 protected:
  void SetUp() override {
    cell = inverter_cell();
    run.name = "tt";
    run.lib_entry = "tt";
    run.models = "sky130.lib.spice";
    run.cells.assign(1, &cell);
    run.points = {{25, 1.8, PointKind::sample, 0}, {-40, 1.3, PointKind::midpoint, 0}};
    run.gmin = 1e-17;
    run.resolution_w = 0.2e-15;
  }

  std::vector<Result> parse(const std::string& name) {
    return parse_log(read_text(cases + name), name, run);
  }

  std::vector<Result> parse_text(const std::string& text) { return parse_log(text, "edited.log", run); }

  // Expect an Error whose text starts with "NAME:LINE:" and holds `what`
  void expect_failure(const std::string& name, const std::string& text, int line, const std::string& what) {
    try {
      parse_log(text, name, run);
      ADD_FAILURE() << name << " was accepted";
    } catch (const Error& error) {
      std::string message = error.what();
      std::string where = name + ":" + std::to_string(line) + ":";
      EXPECT_EQ(message.rfind(where, 0), 0u) << message;
      EXPECT_NE(message.find(what), std::string::npos) << message;
    }
  }

  void expect_case_failure(const std::string& name, int line, const std::string& what) {
    expect_failure(name, read_text(cases + name), line, what);
  }

  std::string good() { return read_text(cases + "good.log"); }

  // Replace exactly one occurrence of `from`
  static std::string edit(std::string text, const std::string& from, const std::string& to) {
    size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    EXPECT_EQ(text.find(from, at + 1), std::string::npos) << from;
    if (at != std::string::npos) text.replace(at, from.size(), to);
    return text;
  }

  Cell cell;
  RunSpec run;
};

}  // namespace

TEST_F(SimLog, GoodLogGivesPower) {
  auto results = parse("good.log");
  ASSERT_EQ(results.size(), 4u);

  // Sum V*I over VPB, VPWR and a high A, since ground-fed sources add nothing
  const double expected[2][2] = {
      {1.8 * (4.163336342344e-17 + 1.232078675195e-13),
       1.8 * (0.0 + 1.509105340691e-12 + 4.570996359199e-15)},
      {1.3 * (-6.93889390391e-18 + 1.017155110139e-14),
       1.3 * (0.0 + 2.800884524312e-14 + 0.0)}};
  const char* when[] = {"!A", "A"};
  for (const auto& result : results) {
    ASSERT_TRUE(result.point == 0 || result.point == 1);
    ASSERT_TRUE(result.state == 0 || result.state == 1);
    EXPECT_EQ(result.cell, "sky130_fd_sc_hd__inv_1");
    EXPECT_EQ(result.when, when[result.state]);
    EXPECT_EQ(result.kind, result.point == 0 ? PointKind::sample : PointKind::midpoint);
    EXPECT_EQ(result.temp, result.point == 0 ? 25 : -40);
    EXPECT_EQ(result.vdd, result.point == 0 ? 1.8 : 1.3);
    EXPECT_EQ(result.gmin, 1e-17);
    double value = expected[result.point][result.state];
    EXPECT_NEAR(result.power_w, value, 1e-12 * std::abs(value))
        << "point " << result.point << " state " << result.state;
  }
}

TEST_F(SimLog, InputCurrentCountsOnlyWhenHigh) {
  // Give A a current in both states, of which only state 1 (A high) counts. VGND takes it
  // back, so that the state's currents still balance.
  std::string text = edit(good(), "vs0_a#branch = 0.000000000000e+00\nvs0_vgnd#branch = -1.13106302109e-13",
                          "vs0_a#branch = 2.000000000000e-15\nvs0_vgnd#branch = -1.15106302109e-13");
  text = edit(text, "vs1_a#branch = 0.000000000000e+00\nvs1_vgnd#branch = -1.51366714315e-12",
              "vs1_a#branch = 3.000000000000e-15\nvs1_vgnd#branch = -1.51666714315e-12");
  auto results = parse_text(text);
  ASSERT_EQ(results.size(), 4u);
  for (const auto& result : results) {
    if (result.point != 0) continue;
    double value = result.state == 0 ? 1.8 * (4.163336342344e-17 + 1.232078675195e-13)
                                     : 1.8 * (3.0e-15 + 1.509105340691e-12 + 4.570996359199e-15);
    EXPECT_NEAR(result.power_w, value, 1e-12 * std::abs(value)) << "state " << result.state;
  }
}

TEST_F(SimLog, PointGminIsReported) {
  run.points[1].gmin = 1e-15;
  auto results = parse("good.log");
  ASSERT_EQ(results.size(), 4u);
  for (const auto& result : results) EXPECT_EQ(result.gmin, result.point == 0 ? 1e-17 : 1e-15);
}

TEST_F(SimLog, StalePlotThrows) { expect_case_failure("stale_plot.log", 33, "plot \"const\""); }

TEST_F(SimLog, MissingVectorThrows) { expect_case_failure("missing_vector.log", 27, "i(vs1_vpb) missing"); }

TEST_F(SimLog, NanThrows) { expect_case_failure("nan.log", 20, "nan is not a finite number"); }

TEST_F(SimLog, MissingPointThrows) { expect_case_failure("missing_point.log", 0, "point 1 missing"); }

TEST_F(SimLog, PointsOutOfOrderThrow) { expect_case_failure("out_of_order.log", 7, "@point 1 out of order"); }

TEST_F(SimLog, MidRailOutputThrows) {
  expect_case_failure("mid_rail.log", 15, "sky130_fd_sc_hd__inv_1 state 0 (!A) output y = 0.9 V");
}

TEST_F(SimLog, OutputJustInsideTheRailPasses) {
  EXPECT_EQ(parse("high_inside.log").size(), 4u);
  EXPECT_EQ(parse("low_inside.log").size(), 4u);
}

TEST_F(SimLog, OutputJustOutsideTheRailThrows) {
  expect_case_failure("high_outside.log", 15, "output y = 1.6199 V is not within 10% of VDD of the high rail");
  expect_case_failure("low_outside.log", 21, "output y = 0.1801 V is not within 10% of VDD of the low rail");
}

TEST_F(SimLog, FailedOperatingPointThrows) {
  // Check real ngspice output of a source loop, whose stderr lands ahead of the point lines
  expect_case_failure("failed_op.log", 19, "ngspice reports a failure: Note: Transient op started");
  std::string text = read_text(cases + "failed_op.log");
  size_t point = text.find("@point 0");
  ASSERT_NE(point, std::string::npos);
  expect_failure("failed_op.log", text.substr(point), 6, "(in the section of point 0): DC solution failed");
}

TEST_F(SimLog, FailureInsideALineThrows) {
  std::string text = edit(good(), "vs1_vpb#branch = 2.800884524312e-14",
                          "vs1_vpb#branch = 2.8008845doAnalyses: OP:  Timestep too small; cause unrecorded.");
  expect_failure("edited.log", text, 45, "in the section of point 1");
}

TEST_F(SimLog, CutValueThrows) {
  std::string text = edit(good(), "vs0_vpwr#branch = 1.232078675195e-13", "vs0_vpwr#branch = 1.232078675195e-1");
  expect_failure("edited.log", text, 20, "i(vs0_vpwr) = 1.232078675195e-1 is not a finite number");
  text = edit(good(), "vs0_vpwr#branch = 1.232078675195e-13", "vs0_vpwr#branch = 1.2320786");
  expect_failure("edited.log", text, 20, "is not a finite number");
}

TEST_F(SimLog, DuplicateVectorThrows) {
  std::string text = edit(good(), "s1_y = 4.950893101289e-11\n",
                          "s1_y = 4.950893101289e-11\ns1_y = 4.950893101289e-11\n");
  expect_failure("edited.log", text, 42, "v(s1_y) printed twice");
}

TEST_F(SimLog, UnexpectedVectorThrows) {
  std::string text = edit(good(), "s1_y = 4.950893101289e-11\n",
                          "s1_y = 4.950893101289e-11\ns2_y = 4.950893101289e-11\n");
  expect_failure("edited.log", text, 42, "unexpected vector s2_y");
}

TEST_F(SimLog, VectorBeforePlotThrows) {
  std::string text = edit(good(), "@plot op1\nsup = 1.300000000000e+00", "sup = 1.300000000000e+00\n@plot op1");
  expect_failure("edited.log", text, 33, "before the @plot line");
}

TEST_F(SimLog, SupplyMustMatchThePoint) {
  std::string text = edit(good(), "sup = 1.800000000000e+00", "sup = 1.800000900000e+00");
  EXPECT_EQ(parse_text(text).size(), 4u);
  text = edit(good(), "sup = 1.800000000000e+00", "sup = 1.800002000000e+00");
  expect_failure("edited.log", text, 14, "v(sup) = 1.800002 but the point asks for 1.8 V");
  text = edit(good(), "sup = 1.300000000000e+00", "sup = 1.299998000000e+00");
  expect_failure("edited.log", text, 34, "v(sup) = 1.299998 but the point asks for 1.3 V");
}

TEST_F(SimLog, TemperatureMustMatchThePoint) {
  std::string text = edit(good(), "TEMP = 25.000000", "TEMP = 25.000009");
  EXPECT_EQ(parse_text(text).size(), 4u);
  text = edit(good(), "TEMP = -40.000000", "TEMP = -40.000020");
  expect_failure("edited.log", text, 28, "solved at -40.000020 C but the point asks for -40 C");
  text = edit(good(), "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n", "");
  expect_failure("edited.log", text, 7, "point 0: no analysis temperature line");
}

TEST_F(SimLog, ExtraPointThrows) {
  run.points.pop_back();
  expect_case_failure("good.log", 27, "@point 1 beyond the last point 0 of this pass");
}

TEST_F(SimLog, EmptyLogThrows) { expect_failure("empty.log", "", 0, "point 0 missing"); }

TEST_F(SimLog, InternalNodeMustSitAtARail) {
  cell.subckt.gate_nets = {"mid"};

  // Give each state's internal net a level at both points
  auto with_levels = [&](const std::string& first, const std::string& second) {
    std::string text = good();
    size_t at = text.find("@plot op1\n");
    text.insert(at + 10, "xs0.mid = " + first + "\nxs1.mid = 1.800000000000e+00\n");
    at = text.find("@plot op1\n", at + 10);
    text.insert(at + 10, "xs0.mid = 0.000000000000e+00\nxs1.mid = " + second + "\n");
    return text;
  };

  // Just inside 10% of VDD from a rail passes, at either rail (the second point is at 1.3 V)
  EXPECT_EQ(parse_text(with_levels("1.799000000000e-01", "1.170100000000e+00")).size(), 4u);

  // Just past 10% of VDD from the low rail, and from the high rail
  expect_failure("edited.log", with_levels("1.801000000000e-01", "1.170100000000e+00"), 14,
                 "sky130_fd_sc_hd__inv_1 state 0 (!A) internal node mid = 0.1801 V is not within 10% of VDD of either rail");
  expect_failure("edited.log", with_levels("1.799000000000e-01", "1.169900000000e+00"), 37,
                 "sky130_fd_sc_hd__inv_1 state 1 (A) internal node mid = 1.1699 V");

  // A missing level fails the point
  std::string text = with_levels("0.000000000000e+00", "1.300000000000e+00");
  text = edit(text, "xs1.mid = 1.300000000000e+00\n", "");
  expect_failure("edited.log", text, 29, "vector v(xs1.mid) missing");
}

TEST_F(SimLog, KirchhoffLimitPerTransistor) {
  // State 1 at point 0 (1.8 V): set VPWR so that the state's currents sum to `balance`
  auto with_balance = [&](double balance) {
    const double others = 0.0 - 1.51366714315e-12 - 6.38518323202e-22 + 1.509105340691e-12;
    char vpwr[40];
    std::snprintf(vpwr, sizeof vpwr, "%.12e", balance - others);
    return edit(good(), "vs1_vpwr#branch = 4.570996359199e-15", std::string("vs1_vpwr#branch = ") + vpwr);
  };

  // Two transistors at 0.2 fW each allow 0.4 fW, or 2.222e-16 A at 1.8 V, in either sense
  std::printf("inverter of 2 transistors, limit 0.4 fW at 1.8 V\n");
  cell.subckt.transistors = 2;
  EXPECT_EQ(parse_text(with_balance(2.20e-16)).size(), 4u);
  EXPECT_EQ(parse_text(with_balance(-2.20e-16)).size(), 4u);
  expect_failure("edited.log", with_balance(2.25e-16), 26,
                 "sky130_fd_sc_hd__inv_1 state 1 (A) breaks Kirchhoff's current law");
  expect_failure("edited.log", with_balance(-2.25e-16), 26, "beyond 0.4 fW (the resolution for each of its 2 transistors)");

  // The same imbalance passes a cell of three transistors
  std::printf("the same imbalance in a cell of 3 transistors\n");
  cell.subckt.transistors = 3;
  EXPECT_EQ(parse_text(with_balance(2.25e-16)).size(), 4u);
  expect_failure("edited.log", with_balance(3.40e-16), 26, "beyond 0.6 fW");
}

TEST_F(SimLog, CellWithoutTransistorsThrows) {
  cell.subckt.transistors = 0;
  try {
    parse("good.log");
    ADD_FAILURE() << "a cell of no transistors was accepted";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("inverter.spice:1: sky130_fd_sc_hd__inv_1: no transistors"),
              std::string::npos)
        << error.what();
  }
}
