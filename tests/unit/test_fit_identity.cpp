// Borrowed surrogates against their owner
#include <gtest/gtest.h>

#include <cmath>

#include "fit/fit.h"
#include "util/error.h"

using namespace omleak;

namespace {
const double femto = 1e-15;
const double resolution = 0.2 * femto;
}  // namespace

TEST(Identity, JustPastTheResolutionFails) {
  IdentityCheck check = compare_identity({{"inv `!A`", 13.0 * femto, 13.2001 * femto}}, resolution);
  EXPECT_FALSE(check.within);
  EXPECT_NEAR(check.worst_w, 0.2001 * femto, 1e-22);
}

TEST(Identity, JustInsideTheResolutionHolds) {
  IdentityCheck check = compare_identity({{"inv `!A`", 13.1999 * femto, 13.0 * femto}}, resolution);
  EXPECT_TRUE(check.within);
}

TEST(Identity, WorstStateInEitherOrder) {
  IdentityReading small{"small", 20 * femto, 20.05 * femto}, large{"large", 40.15 * femto, 40 * femto};
  IdentityCheck first = compare_identity({small, large}, resolution);
  IdentityCheck second = compare_identity({large, small}, resolution);
  EXPECT_EQ(first.worst_label, "large");
  EXPECT_EQ(second.worst_label, "large");
  EXPECT_NEAR(first.worst_w, 0.15 * femto, 1e-22);
}

TEST(Identity, ExactAgreementNamesNoState) {
  IdentityCheck check = compare_identity({{"a", femto, femto}, {"b", 2 * femto, 2 * femto}}, resolution);
  EXPECT_TRUE(check.within);
  EXPECT_EQ(check.worst_w, 0);
  EXPECT_TRUE(check.worst_label.empty());
}

TEST(Identity, MissingOrGarbledReadingsFail) {
  EXPECT_THROW(compare_identity({}, resolution), Error);
  EXPECT_THROW(compare_identity({{"nan", std::nan(""), femto}}, resolution), Error);
  EXPECT_THROW(compare_identity({{"inf", femto, INFINITY}}, resolution), Error);
}
