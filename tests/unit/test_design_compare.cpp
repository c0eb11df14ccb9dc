// Design totals against their bound, and the design decks' ngspice log
#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "design/detail.h"
#include "util/error.h"

using namespace omleak;
using namespace omleak::design;

namespace {

const std::vector<std::pair<std::string, double>> ops = {{"d/tt_025C_1v80/v0", 25}, {"d/tt_025C_1v80/v1", 25}};

const std::string good_log =
    "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
    "omleak op d/tt_025C_1v80/v0 op1\n"
    "i(vd0_0_pwr) = -1.5e-12\n"
    "v(d0_n0) = 0.0\n"
    "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
    "omleak op d/tt_025C_1v80/v1 op2\n"
    "i(vd0_0_pwr) = -2.5e-12\n"
    "v(d0_n0) = 1.8\n";

std::string log_error(const std::string& text) {
  try {
    read_ops(text, "ngspice.log", ops);
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

}  // namespace

TEST(DesignCompare, ErrorIsOpenStaOverNgspice) {
  EXPECT_NEAR(error_pct(105, 100), 5.0, 1e-12);
  EXPECT_NEAR(error_pct(95, 100), -5.0, 1e-12);
  EXPECT_THROW(error_pct(1, 0), Error);
  EXPECT_THROW(error_pct(1, -1), Error);
  EXPECT_THROW(error_pct(std::nan(""), 1), Error);
  EXPECT_THROW(error_pct(-1, 1), Error);
}

TEST(DesignCompare, BoundJustPastFails) {
  EXPECT_TRUE(within_bound(4.999, 5));
  EXPECT_TRUE(within_bound(-4.999, 5));
  EXPECT_FALSE(within_bound(5.001, 5));
  EXPECT_FALSE(within_bound(-5.001, 5));
  EXPECT_FALSE(within_bound(std::nan(""), 5));
}

TEST(DesignCompare, SumAgreementJustPast) {
  EXPECT_TRUE(sums_agree(1.0000099e-12, 1e-12));
  EXPECT_FALSE(sums_agree(1.0000101e-12, 1e-12));
  EXPECT_FALSE(sums_agree(0.9999899e-12, 1e-12));
}

TEST(DesignCompare, LargestGapInBothOrders) {
  EXPECT_EQ(largest_gap({1, 5}, {2, 3}), 1u);
  EXPECT_EQ(largest_gap({5, 1}, {3, 2}), 0u);
  EXPECT_EQ(largest_gap({2, 3}, {1, 5}), 1u);
  EXPECT_THROW(largest_gap({1}, {1, 2}), Error);
  EXPECT_THROW(largest_gap({}, {}), Error);
}

TEST(DesignCompare, ReadsEveryOp) {
  auto blocks = read_ops(good_log, "ngspice.log", ops);
  ASSERT_EQ(blocks.size(), 2u);
  EXPECT_DOUBLE_EQ(blocks[1].at("i(vd0_0_pwr)").value, -2.5e-12);
  EXPECT_EQ(blocks[1].at("v(d0_n0)").line, 8);
}

TEST(DesignCompare, BrokenLogFails) {
  std::string cut = good_log.substr(0, good_log.find("Doing analysis", 10));
  EXPECT_NE(log_error(cut).find("gives 1 of 2 operating points"), std::string::npos);

  std::string hot = good_log;
  hot.replace(hot.rfind("25.000000 and"), 9, "110.00000");
  EXPECT_NE(log_error(hot).find("ngspice.log:6"), std::string::npos) << log_error(hot);

  std::string failed = good_log;
  failed.insert(failed.find("omleak op d/tt_025C_1v80/v1"), "Note: DC solution failed\n");
  EXPECT_NE(log_error(failed).find("no DC solution"), std::string::npos);

  std::string garbled = good_log;
  garbled.replace(garbled.find("-2.5e-12"), 8, "-2.5e-1x");
  EXPECT_NE(log_error(garbled).find("ngspice.log:7"), std::string::npos);

  std::string twice = good_log + "v(d0_n0) = 1.8\n";
  EXPECT_NE(log_error(twice).find("printed twice"), std::string::npos);
}
