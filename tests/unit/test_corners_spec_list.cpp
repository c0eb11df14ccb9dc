// Corner list against the specification
#include <gtest/gtest.h>

#include <map>
#include <sstream>

#include "corners/config.h"
#include "util/error.h"
#include "util/files.h"

using namespace omleak;

namespace {

const fs::path source_dir = OMLEAK_SOURCE_DIR;

std::string describe(const Corner& corner) {
  std::ostringstream text;
  text << "process " << corner.process << ", vdd " << corner.vdd << " V, temp " << corner.temp << " C, res '"
       << corner.res << "', cap '" << corner.cap << "'";
  return text.str();
}

// List every difference between two corner lists, by name
std::vector<std::string> compare_corners(const std::vector<Corner>& library, const std::vector<Corner>& spec) {
  std::map<std::string, const Corner*> ours, theirs;
  for (const Corner& corner : library) ours[corner.name] = &corner;
  for (const Corner& corner : spec) theirs[corner.name] = &corner;

  std::vector<std::string> differences;
  for (const auto& [name, corner] : theirs)
    if (!ours.count(name)) differences.push_back(name + ": in the specification only");
  for (const auto& [name, corner] : ours) {
    auto other = theirs.find(name);
    if (other == theirs.end()) {
      differences.push_back(name + ": in the library configuration only");
      continue;
    }
    const Corner& a = *corner;
    const Corner& b = *other->second;
    if (a.process != b.process || a.vdd != b.vdd || a.temp != b.temp || a.res != b.res || a.cap != b.cap)
      differences.push_back(name + ": library has " + describe(a) + ", specification has " + describe(b));
  }
  return differences;
}

int marked_line(const fs::path& file) {
  std::vector<std::string> lines = split_lines(read_text(file));
  for (size_t i = 0; i < lines.size(); ++i)
    if (lines[i].find("# the error names this line") != std::string::npos) return static_cast<int>(i) + 1;
  return 0;
}

std::string joined(const std::vector<std::string>& lines) {
  std::string text;
  for (const std::string& line : lines) text += "  " + line + "\n";
  return text;
}

}  // namespace

TEST(CornersSpecList, LibraryMatchesSpecification) {
  Config config = load_config(source_dir / "config/library.toml", source_dir);
  std::vector<Corner> spec = load_limit_corners(source_dir / "signoff/omleak.limits.toml");
  ASSERT_FALSE(spec.empty());
  std::vector<std::string> differences = compare_corners(config.corners, spec);
  EXPECT_TRUE(differences.empty()) << "corner lists differ:\n" << joined(differences);
}

TEST(CornersSpecList, HdllLibraryMatchesSpecification) {
  Config config = load_config(source_dir / "config/library_hdll.toml", source_dir);
  std::vector<Corner> spec = load_limit_corners(source_dir / "signoff/omleak_hdll.limits.toml");
  ASSERT_EQ(spec.size(), 12u);
  std::vector<std::string> differences = compare_corners(config.corners, spec);
  EXPECT_TRUE(differences.empty()) << "corner lists differ:\n" << joined(differences);
}

TEST(CornersSpecList, LimitCornersAreRead) {
  std::vector<Corner> spec = load_limit_corners(source_dir / "signoff/omleak.limits.toml");
  ASSERT_EQ(spec.size(), 28u);
  EXPECT_EQ(spec[0].name, "tt_025C_1v80");
  EXPECT_EQ(spec[20].name, "hh_025C_1v80");
  EXPECT_EQ(spec[20].res, "high");
  EXPECT_EQ(spec[20].cap, "high");
  EXPECT_TRUE(spec[20].section.empty());
}

TEST(CornersSpecList, ComparisonCatchesChangedVoltage) {
  std::vector<Corner> spec = load_limit_corners(source_dir / "signoff/omleak.limits.toml");
  std::vector<Corner> library = spec;
  library[4].vdd = 1.29;
  std::vector<std::string> differences = compare_corners(library, spec);
  ASSERT_EQ(differences.size(), 1u) << joined(differences);
  EXPECT_NE(differences[0].find("ss_n40C_1v28"), std::string::npos) << differences[0];
  EXPECT_NE(differences[0].find("vdd 1.29"), std::string::npos) << differences[0];

  // Swap the roles of the two lists
  differences = compare_corners(spec, library);
  ASSERT_EQ(differences.size(), 1u) << joined(differences);
  EXPECT_NE(differences[0].find("ss_n40C_1v28"), std::string::npos) << differences[0];
}

TEST(CornersSpecList, ComparisonCatchesMissingCorner) {
  std::vector<Corner> spec = load_limit_corners(source_dir / "signoff/omleak.limits.toml");
  std::vector<Corner> library = spec;
  library.erase(library.begin() + 27);

  std::vector<std::string> differences = compare_corners(library, spec);
  ASSERT_EQ(differences.size(), 1u) << joined(differences);
  EXPECT_EQ(differences[0], "tt_150C_1v80: in the specification only");

  differences = compare_corners(spec, library);
  ASSERT_EQ(differences.size(), 1u) << joined(differences);
  EXPECT_EQ(differences[0], "tt_150C_1v80: in the library configuration only");
}

TEST(CornersSpecList, ComparisonReportsEveryDifference) {
  std::vector<Corner> spec = load_limit_corners(source_dir / "signoff/omleak.limits.toml");
  std::vector<Corner> library = spec;
  library[0].temp = 26;
  library[21].cap = "high";
  library[1].process = "ss";
  library.pop_back();
  EXPECT_EQ(compare_corners(library, spec).size(), 4u) << joined(compare_corners(library, spec));
}

TEST(CornersSpecList, GarbledLimitsThrow) {
  for (const char* name : {"limits_unknown_key.toml", "limits_missing_key.toml"}) {
    fs::path file = source_dir / "tests/cases/config" / name;
    SCOPED_TRACE(file.string());
    std::string message;
    try {
      load_limit_corners(file);
    } catch (const Error& error) {
      message = error.what();
    }
    std::string place = file.string() + ":" + std::to_string(marked_line(file)) + ": ";
    EXPECT_EQ(message.rfind(place, 0), 0u) << message;
  }
}
