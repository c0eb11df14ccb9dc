// Smallest library, end to end
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <tuple>
#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include "characterise.h"
#include "util/error.h"
#include "util/files.h"
#include "util/process.h"
#include "util/spice.h"

namespace fs = std::filesystem;
using namespace omleak;

namespace {

const fs::path source = OMLEAK_SOURCE_DIR;

// Each ctest process gets its own folder, because ctest runs the tests of this file in parallel
fs::path fresh_folder(const std::string& name) {
  fs::path folder = fs::path(OMLEAK_BINARY_DIR) / "characterise_cases" / (name + "-" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

// Under ctest every test of the suite runs in its own process, so one characterisation serves the
// whole ctest run: its folder is named by ctest's process and start time, and the first test to
// take the lock makes it. Run alone, the binary characterises into a folder of its own.
fs::path suite_folder(const std::string& name) {
  if (!std::getenv("OMLEAK_CTEST")) return fresh_folder(name);
  std::string parent = std::to_string(::getppid());
  std::string stat = read_text("/proc/" + parent + "/stat");
  size_t end = stat.rfind(')');
  if (end == std::string::npos) throw Error("/proc/" + parent + "/stat: no command name");
  std::istringstream fields(stat.substr(end + 2));
  std::string field, start;
  for (int k = 3; k <= 22 && fields >> field; ++k)
    if (k == 22) start = field;
  if (start.empty()) throw Error("/proc/" + parent + "/stat: no start time");
  fs::path folder = fs::path(OMLEAK_BINARY_DIR) / "characterise_cases" / (name + "-ctest-" + parent + "-" + start);
  fs::create_directories(folder.parent_path());
  return folder;
}

// Fields of a tab-separated line
std::vector<std::string> split_tab(const std::string& line) {
  std::vector<std::string> fields;
  std::string field;
  std::istringstream in(line);
  while (std::getline(in, field, '\t')) fields.push_back(field);
  return fields;
}

// A number with every digit that a double holds
std::string fmt_number(double value) {
  std::ostringstream out;
  out.precision(17);
  out << value;
  return out.str();
}

// A private copy of the suite's folder, for a test that runs characterise in it again
fs::path copy_of(const fs::path& folder, const std::string& name) {
  fs::path copy = fresh_folder(name);
  fs::copy(folder, copy, fs::copy_options::recursive | fs::copy_options::overwrite_existing);
  return copy;
}

CharacteriseOptions options_for(const std::string& config, const fs::path& out) {
  CharacteriseOptions options;
  options.root = source;
  options.config = source / "tests/cases/characterise" / config;
  options.bounds = source / "spec/leakage.toml";
  options.out = out;
  options.workers = 2;
  return options;
}

// Written leakage values in W, by cell and when
std::map<std::string, std::map<std::string, double>> written_values(const fs::path& file, double unit_w) {
  std::map<std::string, std::map<std::string, double>> values;
  std::string cell;
  std::string when;
  std::regex cell_line(R"re(^\s*cell \("([^"]+)"\))re"), when_line(R"re(^\s*when : "([^"]+)";)re"),
      value_line(R"re(^\s*value : ([0-9.eE+-]+);)re"),
      mean_line(R"re(^\s*cell_leakage_power : ([0-9.eE+-]+);)re");
  std::smatch match;
  for (const auto& line : split_lines(read_text(file))) {
    if (std::regex_search(line, match, cell_line)) cell = match[1];
    if (std::regex_search(line, match, mean_line)) values[cell]["mean"] = std::stod(match[1]) * unit_w;
    if (std::regex_search(line, match, when_line)) when = match[1];
    if (std::regex_search(line, match, value_line)) values[cell][when] = std::stod(match[1]) * unit_w;
  }
  return values;
}

// Run the second deck and sum V*I of every source of each state
std::map<std::string, double> hand_powers(const fs::path& folder) {
  const char* pdk = std::getenv("PDK_ROOT");
  if (!pdk) throw Error("PDK_ROOT is not set");
  std::string deck = read_text(source / "tests/cases/characterise/nand2_hand.sp");
  deck = std::regex_replace(deck, std::regex(R"(\{models\})"),
                            std::string(pdk) + "/sky130A/libs.tech/combined/sky130.lib.spice");
  deck = std::regex_replace(deck, std::regex(R"(\{cells\})"),
                            std::string(pdk) + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
  write_atomic(folder / "hand.sp", deck);
  auto results = run_jobs({{"hand", ngspice_batch("ngspice", "hand.sp"), folder, folder / "hand.out"}}, 1);
  if (!results[0].error.empty()) throw Error("second deck: ngspice " + results[0].error);

  std::map<std::string, double> current;
  std::regex printed(R"(^i\((v[a-z]+[0-9])\) = (\S+)$)");
  std::smatch match;
  for (const auto& line : split_lines(read_text(folder / "hand.out")))
    if (std::regex_match(line, match, printed)) current[match[1]] = parse_double(match[2], "hand.out");

  // Sources at 1.8 V: both supplies and each high input; a source's current flows from + to -
  const double vdd = 1.8;
  const char* whens[] = {"!A&!B", "!A&B", "A&!B", "A&B"};
  std::map<std::string, double> power;
  for (int state = 0; state < 4; ++state) {
    std::string n = std::to_string(state);
    for (const char* name : {"vp", "vb", "va", "vi"})
      if (!current.count(name + n)) throw Error("second deck printed no current of " + std::string(name) + n);
    double sum = -vdd * (current["vp" + n] + current["vb" + n]);
    if (state & 2) sum += -vdd * current["va" + n];
    if (state & 1) sum += -vdd * current["vi" + n];
    power[whens[state]] = sum;
  }
  return power;
}

}  // namespace

class SmallLibrary : public ::testing::Test {
 protected:
  static void SetUpTestSuite() {
    out_ = new fs::path(suite_folder("small"));
    progress_ = new std::string;
    int lock = ::open((out_->string() + ".lock").c_str(), O_CREAT | O_RDWR, 0644);
    ASSERT_GE(lock, 0) << "cannot open the lock of " << out_->string();
    ASSERT_EQ(::flock(lock, LOCK_EX), 0);

    // Characterise once, or read what another test of this ctest run made
    fs::path status_file = *out_ / "setup_status.txt", progress_file = *out_ / "setup_progress.txt";
    if (fs::exists(status_file)) {
      std::cout << "characterise: reusing " << out_->string() << std::endl;
      status_ = std::stoi(read_text(status_file));
      *progress_ = read_text(progress_file);
    } else {
      fs::remove_all(*out_);
      fs::create_directories(*out_);
      std::cout << "characterise: " << out_->string() << std::endl;
      testing::internal::CaptureStderr();
      try {
        status_ = run_characterise(options_for("small.toml", *out_));
      } catch (const std::exception& error) {
        status_ = -2;
        std::cerr << "characterise failed: " << error.what() << "\n";
      }
      *progress_ = testing::internal::GetCapturedStderr();
      write_atomic(progress_file, *progress_);
      write_atomic(status_file, std::to_string(status_) + "\n");
    }
    std::cout << *progress_ << std::flush;
    ::flock(lock, LOCK_UN);
    ::close(lock);
  }
  static void TearDownTestSuite() {
    delete out_;
    delete progress_;
  }
  static fs::path* out_;
  static std::string* progress_;
  static int status_;
};

fs::path* SmallLibrary::out_ = nullptr;
std::string* SmallLibrary::progress_ = nullptr;
int SmallLibrary::status_ = -1;

// Report each pass at its tenths and its end, in a handful of lines
TEST_F(SmallLibrary, ReportsProgress) {
  ASSERT_EQ(status_, 0);
  std::regex step(R"(^simulate tt-1 pass 1: point ([0-9]+) of ([0-9]+)$)");
  std::smatch match;
  int lines = 0, last = 0, total = 0;
  bool done = false;
  for (const auto& line : split_lines(*progress_)) {
    if (std::regex_match(line, match, step)) {
      int point = std::stoi(match[1]);
      total = std::stoi(match[2]);
      EXPECT_GT(point, last) << line;
      last = point;
      ++lines;
    }
    done |= line.rfind("simulate tt-1 pass 1: ", 0) == 0 && line.find(" points done") != std::string::npos;
  }
  EXPECT_GT(total, 10);
  EXPECT_EQ(last, total);
  EXPECT_GE(lines, 5);
  EXPECT_LE(lines, 10);
  EXPECT_TRUE(done) << "no end line for the pass";
}

// Refit from the result tables and write the same libraries byte for byte
TEST_F(SmallLibrary, CollectRepeatsTheLibraries) {
  ASSERT_EQ(status_, 0);
  const fs::path out = copy_of(*out_, "small_collect");
  std::map<std::string, std::string> first;
  for (const char* corner : {"tt_025C_1v80", "tt_150C_1v80"})
    first[corner] = read_text(out / "lib" / corner / (std::string("omleak__") + corner + ".lib"));
  CharacteriseOptions options = options_for("small.toml", out);
  options.collect = true;
  ASSERT_EQ(run_characterise(options), 0);
  for (const auto& [corner, text] : first)
    EXPECT_EQ(read_text(out / "lib" / corner / ("omleak__" + corner + ".lib")), text) << corner;

  // Refuse the same tables under another gmin or model section, and keep the published libraries
  for (const auto& [config, word] : {std::make_pair("small_gmin.toml", "gmin"), std::make_pair("small_lib.toml", "ss")}) {
    CharacteriseOptions other = options_for(config, out);
    other.collect = true;
    try {
      run_characterise(other);
      ADD_FAILURE() << config << ": tables made with other settings were refitted";
    } catch (const Error& error) {
      std::cout << "refused: " << error.what() << std::endl;
      EXPECT_NE(std::string(error.what()).find(word), std::string::npos) << error.what();
    }
  }
  for (const auto& [corner, text] : first)
    EXPECT_EQ(read_text(out / "lib" / corner / ("omleak__" + corner + ".lib")), text) << corner;
}

// Write, verify and publish under the name of the configuration's [library] table, from the same tables
TEST_F(SmallLibrary, CollectUnderAnotherLibraryName) {
  ASSERT_EQ(status_, 0);
  const fs::path out = copy_of(*out_, "small_named");
  const std::string small = read_text(source / "tests/cases/characterise/small.toml");
  fs::path named = fresh_folder("named_config") / "small.toml";
  write_atomic(named, "[library]\nname = \"omleak_small\"\n\n" + small);
  CharacteriseOptions options = options_for("small.toml", out);
  options.config = named;
  options.collect = true;
  ASSERT_EQ(run_characterise(options), 0);

  // The same text under the new name, and no file of the old name left
  for (const std::string corner : {"tt_025C_1v80", "tt_150C_1v80"}) {
    fs::path file = out / "lib" / corner / ("omleak_small__" + corner + ".lib");
    ASSERT_TRUE(fs::is_regular_file(file)) << file;
    std::string text = read_text(file);
    std::string before = read_text(*out_ / "lib" / corner / ("omleak__" + corner + ".lib"));
    const std::string old_line = "library (\"omleak__" + corner + "\")";
    size_t at = before.find(old_line);
    ASSERT_NE(at, std::string::npos);
    EXPECT_EQ(text, before.replace(at, old_line.size(), "library (\"omleak_small__" + corner + "\")")) << corner;
    EXPECT_FALSE(fs::exists(out / "lib" / corner / ("omleak__" + corner + ".lib"))) << corner;
  }

  // A malformed name stops the run at its line and leaves the published files alone
  fs::path malformed = fresh_folder("malformed_name") / "small.toml";
  write_atomic(malformed, "[library]\nname = \"omleak small\"\n\n" + small);
  options.config = malformed;
  try {
    run_characterise(options);
    ADD_FAILURE() << "a malformed library name was used";
  } catch (const Error& error) {
    EXPECT_EQ(std::string(error.what()).rfind(malformed.string() + ":2: library name 'omleak small'", 0), 0u)
        << error.what();
  }
  EXPECT_TRUE(fs::is_regular_file(out / "lib/tt_025C_1v80/omleak_small__tt_025C_1v80.lib"));
}

// Refuse tables made with another plan, and publish nothing new
TEST_F(SmallLibrary, CollectRefusesTablesOfOtherInputs) {
  ASSERT_EQ(status_, 0);
  const fs::path out = copy_of(*out_, "small_refuse");
  std::string before = read_text(out / "lib/tt_025C_1v80/omleak__tt_025C_1v80.lib");
  fs::path changed = fresh_folder("changed_config") / "small.toml";
  std::string text = read_text(source / "tests/cases/characterise/small.toml");
  size_t at = text.find("temperatures = 12");
  ASSERT_NE(at, std::string::npos);
  write_atomic(changed, text.replace(at, 17, "temperatures = 11"));
  CharacteriseOptions options = options_for("small.toml", out);
  options.config = changed;
  options.collect = true;
  try {
    run_characterise(options);
    ADD_FAILURE() << "tables of other inputs were refitted";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("other models, gmin, plan, deck template, netlists or sampled range"),
              std::string::npos)
        << error.what();
  }
  EXPECT_EQ(read_text(out / "lib/tt_025C_1v80/omleak__tt_025C_1v80.lib"), before);
}

TEST_F(SmallLibrary, WritesBothCorners) {
  ASSERT_EQ(status_, 0);
  EXPECT_TRUE(fs::exists(*out_ / "lib/tt_025C_1v80/omleak__tt_025C_1v80.lib"));
  EXPECT_TRUE(fs::exists(*out_ / "lib/tt_150C_1v80/omleak__tt_150C_1v80.lib"));
}

TEST_F(SmallLibrary, FlagsOnlyTheExtrapolatedCorner) {
  ASSERT_EQ(status_, 0);
  std::string hot = read_text(*out_ / "lib/tt_150C_1v80/omleak__tt_150C_1v80.lib");
  std::string room = read_text(*out_ / "lib/tt_025C_1v80/omleak__tt_025C_1v80.lib");
  EXPECT_NE(hot.find("/* omleak extrapolated: temperature 150 C lies outside"), std::string::npos);
  size_t flagged = 0;
  for (size_t at = hot.find("/* extrapolated: "); at != std::string::npos; at = hot.find("/* extrapolated: ", at + 1))
    ++flagged;
  EXPECT_EQ(flagged, 3u);
  EXPECT_EQ(room.find("extrapolated"), std::string::npos);
  EXPECT_NE(read_text(*out_ / "report/characterise.md").find("| tt_150C_1v80 | temperature 150 C"),
            std::string::npos);
}

// Warn once of an extrapolated corner, also when a verify miss predicts the corners again
TEST_F(SmallLibrary, WarnsOnceOfAnExtrapolatedCorner) {
  ASSERT_EQ(status_, 0);
  const fs::path out = copy_of(*out_, "small_tight");

  // Raise every reading of the inverter's state A by 20% in the copied table, so that the refit is
  // consistent with its own checks and only verify, against ngspice, finds the miss
  const fs::path table = out / "runs/tt-1/results.tsv";
  std::string rewritten;
  for (const auto& line : split_lines(read_text(table))) {
    auto fields = split_tab(line);
    if (fields.size() == 15 && fields[0] == "sky130_fd_sc_hd__inv_1" && fields[2] == "A")
      for (size_t column = 8; column < 15; ++column)
        fields[column] = fmt_number(1.2 * std::stod(fields[column]));
    std::string joined;
    for (size_t k = 0; k < fields.size(); ++k) joined += (k ? "\t" : "") + fields[k];
    rewritten += joined + "\n";
  }
  write_atomic(table, rewritten);

  CharacteriseOptions options = options_for("small.toml", out);
  options.collect = true;
  testing::internal::CaptureStderr();
  std::string error;
  try {
    run_characterise(options);
  } catch (const std::exception& thrown) {
    error = thrown.what();
  }
  std::string progress = testing::internal::GetCapturedStderr();
  std::cout << progress << std::flush;
  ASSERT_EQ(error, "");

  // The case needs the miss, which is what predicts the corners a second time
  std::string excluded = read_text(out / "verify/excluded.tsv");
  ASSERT_NE(excluded.find("sky130_fd_sc_hd__inv_1\ttt_025C_1v80\tA\t"), std::string::npos) << excluded;

  size_t warnings = 0;
  for (const auto& line : split_lines(progress))
    warnings += line.rfind("omleak: warning: tt_150C_1v80 is extrapolated: ", 0) == 0;
  EXPECT_EQ(warnings, 1u);
  EXPECT_EQ(progress.find("tt_025C_1v80 is extrapolated"), std::string::npos);
}

// Start from an exclusion list of an earlier release, which has no column "at", and refuse a garbled one
TEST_F(SmallLibrary, ReadsTheExclusionsOfAnEarlierRelease) {
  ASSERT_EQ(status_, 0);
  const fs::path out = copy_of(*out_, "small_exclusions");
  write_atomic(out / "verify/excluded.tsv", "cell\tcorner\twhen\terror_pct\terror_fw\n"
                                            "sky130_fd_sc_hd__nand2_1\ttt_025C_1v80\tA&B\t7.5000\t10.0000\n");
  CharacteriseOptions options = options_for("small.toml", out);
  options.collect = true;
  testing::internal::CaptureStdout();
  run_characterise(options);
  std::cout << testing::internal::GetCapturedStdout() << std::flush;
  std::string left_out = read_text(out / "report/left_out.tsv");
  EXPECT_NE(left_out.find("tt_025C_1v80\tsky130_fd_sc_hd__nand2_1\tearlier verify miss of 7.50% (10.000 fW) in state "
                          "A&B\n"),
            std::string::npos)
      << left_out;

  write_atomic(out / "verify/excluded.tsv", "cell\tcorner\twhen\terror_pct\terror_fw\tat\n"
                                            "sky130_fd_sc_hd__nand2_1\ttt_025C_1v80\tA&B\t7.5000\t10.0000\t\n");
  try {
    run_characterise(options);
    ADD_FAILURE() << "an exclusion without its place was read";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("excluded.tsv:2: the column at is empty"), std::string::npos)
        << error.what();
  }
}

namespace {

// The summary line of a --collect run on a copy of the suite's folder
std::string collect_summary(const fs::path& out) {
  CharacteriseOptions options = options_for("small.toml", out);
  options.collect = true;
  testing::internal::CaptureStdout();
  std::string error;
  try {
    run_characterise(options);
  } catch (const std::exception& thrown) {
    error = thrown.what();
  }
  std::string printed = testing::internal::GetCapturedStdout();
  std::cout << printed << std::flush;
  EXPECT_EQ(error, "");
  for (const auto& line : split_lines(printed))
    if (line.rfind("characterise: ", 0) == 0) return line;
  ADD_FAILURE() << "no summary line";
  return "";
}

}  // namespace

// Say what the run simulated, under --collect how many points the reused tables hold, and where the report is
TEST_F(SmallLibrary, CollectSaysItSimulatedNothing) {
  ASSERT_EQ(status_, 0);
  std::smatch match;
  std::string first = read_text(*out_ / "report/characterise.md");
  ASSERT_TRUE(std::regex_search(first, match,
                                std::regex(R"(This run simulated 1 model load and ([0-9]+) operating points for the fit, )"
                                           R"(and reused result tables that hold 0 operating points\.)")))
      << first;
  const std::string points = match[1];

  const fs::path out = copy_of(*out_, "small_collect_counts");
  std::string summary = collect_summary(out);
  EXPECT_NE(summary.find(", 0 model loads and 0 operating points simulated, " + points +
                         " operating points reused from result tables, "),
            std::string::npos)
      << summary;
  std::string report = read_text(out / "report/characterise.md");
  EXPECT_NE(report.find("This run simulated 0 model loads and 0 operating points for the fit, and reused result "
                        "tables that hold " + points + " operating points."),
            std::string::npos)
      << report;
  EXPECT_EQ(report.find("In all "), std::string::npos);

  // Name the report at the end of the summary line
  ASSERT_TRUE(std::regex_search(summary, match, std::regex(R"(, report (\S+)$)"))) << summary;
  fs::path named = match[1].str();
  if (named.is_relative()) named = source / named;
  ASSERT_TRUE(fs::exists(named)) << named;
  EXPECT_TRUE(fs::equivalent(named, out / "report/characterise.md")) << named;
}


TEST_F(SmallLibrary, AgreesWithSecondDeck) {
  ASSERT_EQ(status_, 0);
  auto written = written_values(*out_ / "lib/tt_025C_1v80/omleak__tt_025C_1v80.lib", 1e-9);
  auto hand = hand_powers(fresh_folder("small_hand"));
  const auto& nand2 = written.at("sky130_fd_sc_hd__nand2_1");

  // Each state and the mean within 2% of the second deck
  const double tolerance = 0.02;
  double mean = 0;
  for (const auto& [when, direct] : hand) {
    std::cout << "nand2_1 " << when << ": written " << nand2.at(when) << " W, second deck " << direct << " W\n";
    EXPECT_NEAR(nand2.at(when), direct, tolerance * direct) << when;
    mean += direct / 4;
  }
  EXPECT_NEAR(nand2.at("mean"), mean, tolerance * mean);

  // Every pair of states lies more than twice the tolerance apart, so any swap or a factor of 2 shows
  for (const auto& [when, direct] : hand) {
    for (const auto& [other, other_direct] : hand) {
      if (when == other) continue;
      EXPECT_GT(std::abs(direct - other_direct), 2 * tolerance * std::min(direct, other_direct))
          << when << " against " << other;
    }
  }
}

// Kept as a listed miss: the case asked for a 20% gap, and the states measure 6.4% apart. It reads
// the second deck alone, so it does not wait for the suite's characterisation.
TEST(SecondDeck, SingleHighStatesFarApart) {
  auto hand = hand_powers(fresh_folder("small_hand_gap"));
  EXPECT_GT(std::abs(hand["!A&B"] - hand["A&!B"]), 0.2 * std::min(hand["!A&B"], hand["A&!B"]));
}

TEST_F(SmallLibrary, MapsWithYosys) {
  ASSERT_EQ(status_, 0);
  fs::path folder = fresh_folder("small_map");
  std::string lib = (*out_ / "lib/tt_025C_1v80/omleak__tt_025C_1v80.lib").string();
  std::string command = "cd " + source.string() + " && TMPDIR=/tmp MAP_LIB=" + lib +
                        " MAP_DESIGN=tests/cases/map_small.v MAP_TOP=map_small MAP_OUT=" +
                        (folder / "mapped.v").string() + " yosys -q -c synth/map.tcl > " +
                        (folder / "yosys.out").string() + " 2>&1";
  ASSERT_EQ(std::system(command.c_str()), 0) << read_text(folder / "yosys.out");
  std::string netlist = read_text(folder / "mapped.v");
  EXPECT_NE(netlist.find("sky130_fd_sc_hd__nand2_1"), std::string::npos);
}

TEST(SmallLibraryWithoutBuffer, WritesNoCorner) {
  fs::path out = fresh_folder("no_buffer");
  // Publish nothing, and say so by the exit code
  ASSERT_EQ(run_characterise(options_for("no_buffer.toml", out)), 1);
  EXPECT_FALSE(fs::exists(out / "lib/tt_025C_1v80"));
  EXPECT_FALSE(fs::exists(out / "lib/tt_150C_1v80"));
  std::string left_out = read_text(out / "report/left_out.tsv");
  EXPECT_NE(left_out.find("tt_025C_1v80\t*\tleft out whole: the library would lack a buffer"),
            std::string::npos)
      << left_out;
}

TEST(SmallLibraryWithoutBuffer, MissingConfigurationFails) {
  fs::path out = fresh_folder("missing_config");
  EXPECT_THROW(run_characterise(options_for("nokit.toml", out)), Error);
  EXPECT_FALSE(fs::exists(out / "lib"));
}

// A corner added inside the sampled range reuses every result table and costs only its verify,
// and one that widens the range simulates its section again and says why
TEST_F(SmallLibrary, AddedCornerReusesTheTables) {
  ASSERT_EQ(status_, 0);
  const std::string small = read_text(source / "tests/cases/characterise/small.toml");
  auto with_corner = [&](const std::string& name, const std::string& vdd, const std::string& temp) {
    fs::path config = fresh_folder("added_" + name) / "small.toml";
    write_atomic(config, small + "\n[[corner]]\nname = \"" + name + "\"\nprocess = \"tt\"\nvdd = " + vdd +
                             "\ntemp = " + temp + "\nsection = \"tt\"\n");
    return config;
  };

  for (const auto& [name, vdd, temp, reused] : {std::make_tuple("tt_060C_1v80", "1.80", "60", true),
                                                std::make_tuple("tt_060C_1v70", "1.70", "60", false)}) {
    const fs::path out = copy_of(*out_, std::string("small_added_") + name);
    CharacteriseOptions options = options_for("small.toml", out);
    options.config = with_corner(name, vdd, temp);
    testing::internal::CaptureStdout();
    testing::internal::CaptureStderr();
    int status = run_characterise(options);
    std::string printed = testing::internal::GetCapturedStdout() + testing::internal::GetCapturedStderr();
    std::cout << printed << std::flush;
    ASSERT_EQ(status, 0);
    EXPECT_TRUE(fs::is_regular_file(out / "lib" / name / (std::string("omleak__") + name + ".lib"))) << name;
    if (reused) {
      EXPECT_NE(printed.find("reuse tt-1: its result table was made from the same inputs"), std::string::npos);
      EXPECT_NE(printed.find(", 0 model loads and 0 operating points simulated, "), std::string::npos);
      EXPECT_EQ(printed.find("simulate tt-1 pass"), std::string::npos) << "nothing is simulated for the fit";
    } else {
      EXPECT_NE(printed.find("simulate tt-1 again: its result table was made from other inputs"), std::string::npos);
      EXPECT_NE(printed.find("simulate tt-1 pass 1"), std::string::npos);
    }
  }
}
