// Publishing the staged libraries
#include <gtest/gtest.h>

#include <filesystem>
#include <set>
#include <string>
#include <unistd.h>

#include "characterise.h"
#include "util/files.h"

namespace fs = std::filesystem;
using namespace omleak;

namespace {

class PublishStaged : public ::testing::Test {
 protected:
  void SetUp() override {
    std::string name = ::testing::UnitTest::GetInstance()->current_test_info()->name();
    out_ = fs::path(OMLEAK_BINARY_DIR) / "publish_staged" / (name + "-" + std::to_string(::getpid()));
    fs::remove_all(out_);
  }

  fs::path stage(const std::string& corner, const std::string& text) {
    fs::path file = out_ / "stage" / corner / ("omleak__" + corner + ".lib");
    write_atomic(file, text);
    return file;
  }

  void place(const std::string& corner, const std::string& text) {
    write_atomic(out_ / "lib" / corner / ("omleak__" + corner + ".lib"), text);
  }

  std::set<std::string> library_files() {
    std::set<std::string> files;
    if (!fs::is_directory(out_ / "lib")) return files;
    for (const auto& entry : fs::recursive_directory_iterator(out_ / "lib"))
      if (!entry.is_directory()) files.insert(fs::relative(entry.path(), out_ / "lib").string());
    return files;
  }

  fs::path out_;
};

}  // namespace

// A corner taken out of the configuration leaves build/lib, and a passed corner is replaced
TEST_F(PublishStaged, HoldsExactlyThePassedCorners) {
  place("tt_025C_2v50", "removed corner\n");
  place("tt_025C_1v80", "earlier run\n");
  fs::path stale_extra = out_ / "lib/tt_025C_1v80/notes.txt";
  write_atomic(stale_extra, "left by hand\n");
  std::vector<fs::path> staged = {stage("tt_025C_1v80", "this run\n"), stage("ss_100C_1v60", "this run, ss\n")};

  auto published = publish_staged(out_, staged, out_);
  EXPECT_EQ(published.size(), 2u);
  EXPECT_EQ(library_files(), (std::set<std::string>{"tt_025C_1v80/omleak__tt_025C_1v80.lib",
                                                    "ss_100C_1v60/omleak__ss_100C_1v60.lib"}));
  EXPECT_EQ(read_text(out_ / "lib/tt_025C_1v80/omleak__tt_025C_1v80.lib"), "this run\n");
  EXPECT_FALSE(fs::exists(out_ / "stage/tt_025C_1v80/omleak__tt_025C_1v80.lib")) << "the staged file is moved";
}

// A run that passed no corner leaves build/lib without any
TEST_F(PublishStaged, NothingPassed) {
  place("tt_025C_1v80", "earlier run\n");
  EXPECT_TRUE(publish_staged(out_, {}, out_).empty());
  EXPECT_TRUE(library_files().empty());
}

// A first run makes build/lib
TEST_F(PublishStaged, FirstRun) {
  auto published = publish_staged(out_, {stage("tt_150C_1v80", "hot\n")}, out_);
  ASSERT_EQ(published.size(), 1u);
  EXPECT_EQ(published[0], out_ / "lib/tt_150C_1v80/omleak__tt_150C_1v80.lib");
  EXPECT_EQ(library_files(), (std::set<std::string>{"tt_150C_1v80/omleak__tt_150C_1v80.lib"}));
}

// A staged file that is missing fails the publish
TEST_F(PublishStaged, MissingStagedFileFails) {
  EXPECT_ANY_THROW(publish_staged(out_, {out_ / "stage/tt_025C_1v80/omleak__tt_025C_1v80.lib"}, out_));
}
