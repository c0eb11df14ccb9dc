// Calibration when matcher
#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "calibrate/detail.h"
#include "util/error.h"

using namespace omleak;
using namespace omleak::calibrate;

namespace {

const std::vector<std::string> pins = {"A", "B"};

std::vector<bool> table(const std::string& when) { return truth_table(when, pins, "test.lib", 3); }

std::vector<LeakageGroup> groups(const std::vector<std::string>& whens) {
  std::vector<LeakageGroup> result;
  for (size_t i = 0; i < whens.size(); ++i) result.push_back({whens[i], 1.0, static_cast<int>(10 + i)});
  return result;
}

std::string match_error(const std::vector<std::string>& own, const std::vector<std::string>& other) {
  try {
    match_states(groups(own), groups(other), pins, "own.lib", "other.lib");
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

}  // namespace

TEST(CalibrateWhen, MintermRowsFollowThePinBits) {
  // Row r sets A to bit 0 and B to bit 1
  EXPECT_EQ(table("!A&!B"), (std::vector<bool>{true, false, false, false}));
  EXPECT_EQ(table("A&!B"), (std::vector<bool>{false, true, false, false}));
  EXPECT_EQ(table("!A&B"), (std::vector<bool>{false, false, true, false}));
  EXPECT_EQ(table("A&B"), (std::vector<bool>{false, false, false, true}));
}

TEST(CalibrateWhen, ReorderedAndSpacedTermsGiveOneTable) {
  EXPECT_EQ(table("!A & B"), table("!A&B"));
  EXPECT_EQ(table("B&!A"), table("!A&B"));
  EXPECT_EQ(table("  B   *  ! A "), table("!A&B"));
  EXPECT_EQ(table("A' B"), table("!A&B"));
  EXPECT_EQ(table("(B) & (!A)"), table("!A&B"));
  EXPECT_NE(table("A&!B"), table("!A&B"));
}

TEST(CalibrateWhen, OperatorsBindInLibertyOrder) {
  // Inversion first, then ^, then &, then |
  EXPECT_EQ(table("!A|B"), (std::vector<bool>{true, false, true, true}));
  EXPECT_EQ(table("!(A|B)"), table("!A&!B"));
  EXPECT_EQ(table("A^B"), (std::vector<bool>{false, true, true, false}));
  EXPECT_EQ(table("A&B|!A&!B"), (std::vector<bool>{true, false, false, true}));
  EXPECT_EQ(table("A+B"), table("A|B"));
}

TEST(CalibrateWhen, GarbledExpressionsFail) {
  for (const std::string when : {"A&&B", "A&", "(A&B", "A&B)", "A&C", "", "  ", "A#B", "&A"}) {
    try {
      table(when);
      ADD_FAILURE() << "\"" << when << "\" was accepted";
    } catch (const Error& error) {
      EXPECT_NE(std::string(error.what()).find("test.lib:3"), std::string::npos) << error.what();
    }
  }
}

TEST(CalibrateWhen, MatchesStatesWrittenInAnotherOrderAndSpacing) {
  std::vector<size_t> partner =
      match_states(groups({"!A&!B", "!A&B", "A&!B", "A&B"}), groups({"B & A", "B&!A", "!A & !B", "!B A"}), pins,
                   "own.lib", "other.lib");
  EXPECT_EQ(partner, (std::vector<size_t>{2, 1, 3, 0}));
}

TEST(CalibrateWhen, MissingStateFails) {
  std::string error = match_error({"!A&!B", "!A&B", "A&!B", "A&B"}, {"B & A", "B&!A", "!B A"});
  EXPECT_NE(error.find("other.lib: has no state that matches \"!A&!B\" of own.lib:10"), std::string::npos) << error;

  // A state of the other side without a partner fails as well
  error = match_error({"!A&B", "A&!B", "A&B"}, {"B & A", "B&!A", "!A & !B", "!B A"});
  EXPECT_NE(error.find("own.lib: has no state that matches \"!A & !B\""), std::string::npos) << error;
}

TEST(CalibrateWhen, TwoStatesOfOneTableFail) {
  std::string error = match_error({"!A&B", "A&!B"}, {"!A&B", "B&!A"});
  EXPECT_NE(error.find("other.lib:11"), std::string::npos) << error;
}

TEST(CalibrateWhen, GarbledStateFailsWithItsLine) {
  std::string error = match_error({"!A&B", "A&!B"}, {"!A&B", "A&&!B"});
  EXPECT_NE(error.find("other.lib:11"), std::string::npos) << error;
}
