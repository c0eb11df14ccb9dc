// Published libraries against the files that verify read
#include <gtest/gtest.h>

#include <unistd.h>

#include "util/error.h"
#include "util/files.h"
#include "verify/verify.h"

namespace fs = std::filesystem;
using namespace omleak;

namespace {

class Published : public ::testing::Test {
 protected:
  void SetUp() override {
    const auto* test = ::testing::UnitTest::GetInstance()->current_test_info();
    root = fs::path(OMLEAK_BINARY_DIR) / "verify_published" / (std::string(test->name()) + "-" + std::to_string(::getpid()));
    fs::remove_all(root);
    fs::create_directories(root);
  }

  // Record one verify pass: each corner's library text and its misses
  void pass(int number, const std::vector<std::tuple<std::string, std::string, size_t>>& corners) {
    fs::path folder = number == 1 ? root / "verify" : root / "verify" / ("pass-" + std::to_string(number));
    std::vector<ReadLibrary> rows;
    for (size_t i = 0; i < corners.size(); ++i) {
      const auto& [corner, text, misses] = corners[i];
      std::string copy = std::to_string(i + 1) + "_omleak__" + corner + ".lib";
      write_atomic(folder / "libraries" / copy, text);
      rows.push_back({root / "stage" / corner / ("omleak__" + corner + ".lib"), corner, copy, 4, misses});
    }
    write_atomic(folder / "libraries.tsv", format_read_libraries(rows));
  }

  void publish(const std::string& corner, const std::string& text) {
    write_atomic(root / "lib" / corner / ("omleak__" + corner + ".lib"), text);
  }

  std::vector<std::string> check() { return check_published(root / "verify", root / "lib"); }

  static bool mentions(const std::vector<std::string>& faults, const std::string& text) {
    for (const auto& fault : faults)
      if (fault.find(text) != std::string::npos) return true;
    return false;
  }

  fs::path root;
};

}  // namespace

TEST_F(Published, FilesThatVerifyReadAndPassedHold) {
  pass(1, {{"tt_025C_1v80", "library A\n", 0}, {"ss_n40C_1v28", "library B\n", 0}});
  publish("tt_025C_1v80", "library A\n");
  publish("ss_n40C_1v28", "library B\n");
  EXPECT_TRUE(check().empty());
  EXPECT_EQ(run_check_published(root / "verify", root / "lib"), 0);
}

TEST_F(Published, OneByteChangedAfterVerifyFails) {
  pass(1, {{"tt_025C_1v80", "value : 1.25;\n", 0}});
  publish("tt_025C_1v80", "value : 1.26;\n");
  auto faults = check();
  ASSERT_EQ(faults.size(), 1u);
  EXPECT_TRUE(mentions(faults, "differs from the copy that verify read"));
  EXPECT_EQ(run_check_published(root / "verify", root / "lib"), 1);
}

TEST_F(Published, LastPassDecidesInEitherOrder) {
  // A miss in pass 1, rewritten and passed in pass 2: the pass 2 file holds
  pass(1, {{"tt_100C_1v80", "with the cell\n", 1}, {"tt_025C_1v80", "kept\n", 0}});
  pass(2, {{"tt_100C_1v80", "without the cell\n", 0}});
  publish("tt_100C_1v80", "without the cell\n");
  publish("tt_025C_1v80", "kept\n");
  EXPECT_TRUE(check().empty());

  // The pass 1 file no longer holds, because pass 2 read the corner later
  publish("tt_100C_1v80", "with the cell\n");
  EXPECT_TRUE(mentions(check(), "differs from the copy"));

  // Passed in pass 1 and missed in pass 2: publishing it fails
  fs::remove_all(root / "verify");
  pass(1, {{"tt_100C_1v80", "first\n", 0}, {"tt_025C_1v80", "kept\n", 0}});
  pass(2, {{"tt_100C_1v80", "second\n", 2}});
  publish("tt_100C_1v80", "second\n");
  auto faults = check();
  ASSERT_EQ(faults.size(), 1u);
  EXPECT_TRUE(mentions(faults, "found 2 misses"));
}

TEST_F(Published, CornerThatPassedMustBePublished) {
  pass(1, {{"tt_025C_1v80", "A\n", 0}, {"ff_100C_1v95", "B\n", 0}, {"tt_150C_1v80", "C\n", 3}});
  publish("tt_025C_1v80", "A\n");
  auto faults = check();
  ASSERT_EQ(faults.size(), 1u);
  EXPECT_TRUE(mentions(faults, "corner ff_100C_1v95 passed verify"));
}

TEST_F(Published, CornerThatNoPassReadFails) {
  pass(1, {{"tt_025C_1v80", "A\n", 0}});
  publish("tt_025C_1v80", "A\n");
  publish("tt_040C_1v95", "stale\n");
  auto faults = check();
  ASSERT_EQ(faults.size(), 1u);
  EXPECT_TRUE(mentions(faults, "no verify pass read corner tt_040C_1v95"));
}

TEST_F(Published, NothingPublishedFails) {
  pass(1, {});
  EXPECT_TRUE(mentions(check(), "no library is published"));
}

TEST_F(Published, MissingOrGarbledRecordFails) {
  publish("tt_025C_1v80", "A\n");
  EXPECT_THROW(check(), Error);

  const fs::path record = root / "verify" / "libraries.tsv";
  const std::string header = "library\tcorner\tcopy\tpoints\tmisses\n";
  for (const std::string& text :
       {std::string("library\tcorner\tcopy\n"), header + "a.lib\ttt_025C_1v80\t1_a.lib\t4\n",
        header + "a.lib\ttt_025C_1v80\t1_a.lib\t4\tnone\n", header + "a.lib\ttt_025C_1v80\t1_a.lib\t-1\t0\n",
        header + "a.lib\t\t1_a.lib\t4\t0\n"}) {
    write_atomic(record, text);
    EXPECT_THROW(check(), Error) << text;
  }

  // A copy named in the record but missing
  write_atomic(record, header + "a.lib\ttt_025C_1v80\t1_a.lib\t4\t0\n");
  EXPECT_THROW(check(), Error);
}
