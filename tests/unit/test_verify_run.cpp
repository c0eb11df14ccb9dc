// Verify run against a separate ngspice deck
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <regex>
#include <string>
#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include <fmt/format.h>

#include "util/error.h"
#include "util/files.h"
#include "util/process.h"
#include "util/spice.h"
#include "verify/verify.h"
#include "verify_library.h"

using namespace omleak;

namespace {

const fs::path source_dir = OMLEAK_SOURCE_DIR;

// ctest may run the tests of this file as parallel processes, so each gets its own folder
const fs::path work = fs::path(OMLEAK_BINARY_DIR) / "verify_work" / std::to_string(::getpid());

struct InverterPowers {
  double input_low = 0;    // W, A at 0 V
  double input_high = 0;   // W, A at VDD
};

// Two inverters with plain sources and one operating point, read back with a plain scan
std::string inverter_deck(const Condition& condition) {
  std::string pdk = expand_env("$PDK_ROOT", "test");
  return fmt::format(
      "* inv_1 leakage at {1}\n"
      ".lib \"{0}/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n"
      ".include \"{0}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\"\n"
      ".options gmin=1e-17\n"
      ".temp {3}\n"
      "xlow al gl bl pl wl yl sky130_fd_sc_hd__inv_1\n"
      "val al 0 0\nvgl gl 0 0\nvbl bl 0 0\nvpl pl 0 {2}\nvwl wl 0 {2}\n"
      "xhigh ah gh bh ph wh yh sky130_fd_sc_hd__inv_1\n"
      "vah ah 0 {2}\nvgh gh 0 0\nvbh bh 0 0\nvph ph 0 {2}\nvwh wh 0 {2}\n"
      ".control\n"
      "set numdgt=12\n"
      "op\n"
      "print i(val) i(vpl) i(vwl) i(vah) i(vph) i(vwh) v(yl) v(yh)\n"
      ".endc\n"
      ".end\n",
      pdk, condition.corner, condition.vdd, condition.temp);
}

InverterPowers read_inverter(const fs::path& log, const Condition& condition) {
  std::map<std::string, double> values;
  for (const auto& line : split_lines(read_text(log))) {
    auto words = split_ws(line);
    if (words.size() == 3 && words[1] == "=") values[words[0]] = parse_double(words[2], log.string());
  }
  for (const char* name : {"i(val)", "i(vpl)", "i(vwl)", "i(vah)", "i(vph)", "i(vwh)", "v(yl)", "v(yh)"})
    if (!values.count(name)) throw Error(log.string() + ": no " + name);
  if (values["v(yl)"] < 0.9 * condition.vdd || values["v(yh)"] > 0.1 * condition.vdd)
    throw Error(log.string() + ": outputs off their rails");

  // Inputs at 0 V deliver no power
  InverterPowers powers;
  powers.input_low = condition.vdd * -(values["i(vpl)"] + values["i(vwl)"]);
  powers.input_high = condition.vdd * -(values["i(vah)"] + values["i(vph)"] + values["i(vwh)"]);
  return powers;
}

std::vector<InverterPowers> simulate_inverter(const std::vector<Condition>& conditions) {
  std::vector<Job> jobs;
  for (const auto& condition : conditions) {
    fs::path folder = work / "second" / condition.corner;
    fs::create_directories(folder);
    write_atomic(folder / "inv.sp", inverter_deck(condition));
    jobs.push_back({condition.corner, ngspice_batch("ngspice", "inv.sp"), folder, folder / "inv.log"});
  }
  std::vector<JobResult> results = run_jobs(jobs, 2);
  std::vector<InverterPowers> powers;
  for (size_t i = 0; i < conditions.size(); ++i) {
    if (!results[i].error.empty()) throw Error("second simulation: " + results[i].error);
    powers.push_back(read_inverter(jobs[i].log, conditions[i]));
  }
  return powers;
}

std::string library_text(const std::string& corner, double voltage, double temp, const std::string& when_low,
                         const std::string& when_high, const InverterPowers& powers, bool grid) {
  // Written as the library writer does: values in nW, mean over the states
  std::string low = fmt::format("{:.6e}", powers.input_low * 1e9);
  std::string high = fmt::format("{:.6e}", powers.input_high * 1e9);
  double mean = (std::stod(low) + std::stod(high)) / 2;
  return library_head(corner, voltage, temp, grid) + fmt::format(
      "  cell (\"{0}\") {{\n"
      "    area : 3.7536;\n"
      "    cell_leakage_power : {1:.6e};\n"
      "    leakage_power () {{\n"
      "      when : \"{2}\";\n"
      "      related_pg_pin : \"VPWR\";\n"
      "      value : {3};\n"
      "    }}\n"
      "    leakage_power () {{\n"
      "      when : \"{4}\";\n"
      "      related_pg_pin : \"VPWR\";\n"
      "      value : {5};\n"
      "    }}\n"
      "    pin (\"A\") {{\n"
      "      direction : \"input\";\n"
      "    }}\n"
      "    pin (\"Y\") {{\n"
      "      direction : \"output\";\n"
      "      function : \"(!A)\";\n"
      "    }}\n"
      "  }}\n"
      "}}\n",
      "sky130_fd_sc_hd__inv_1", mean, when_low, low, when_high, high);
}

VerifyOptions options_for(const fs::path& library, const std::string& run) {
  VerifyOptions options;
  options.root = source_dir;
  options.config = source_dir / "tests" / "cases" / "verify" / "record.toml";
  options.bounds = source_dir / "spec" / "leakage.toml";
  options.libraries = {library};
  options.out = work / run;
  options.workers = 1;
  return options;
}

fs::path write_case(const std::string& name, const std::string& text) {
  fs::path file = work / "lib" / name;
  write_atomic(file, text);
  return file;
}

std::string error_of(const VerifyOptions& options) {
  try {
    run_verify(options);
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

}  // namespace

class VerifyRun : public ::testing::Test {
 protected:
  // Simulate both corners once per ctest run, or once per process when run alone
  static const std::vector<InverterPowers>& simulated() {
    if (!powers_.empty()) return powers_;
    if (find_program("ngspice").empty()) throw Error("ngspice is not on PATH");
    if (!std::getenv("PDK_ROOT")) throw Error("PDK_ROOT is not set");
    fs::path cache = ctest_cache();
    int lock = -1;
    if (!cache.empty()) {
      lock = ::open((cache.string() + ".lock").c_str(), O_CREAT | O_RDWR, 0644);
      if (lock < 0 || ::flock(lock, LOCK_EX) != 0) throw Error(cache.string() + ".lock: cannot be locked");
      if (fs::exists(cache)) {
        std::printf("[ verify   ] reading the inverter's powers of this ctest run from %s\n", cache.c_str());
        for (const auto& line : split_lines(read_text(cache))) {
          auto words = split_ws(line);
          if (words.size() != 2) throw Error(cache.string() + ": garbled line: " + line);
          powers_.push_back({parse_double(words[0], cache.string()), parse_double(words[1], cache.string())});
        }
      }
    }
    if (powers_.empty()) {
      std::printf("[ verify   ] simulating inv_1 in separate decks at tt_025C_1v80 and tt_060C_1v60\n");
      std::fflush(stdout);
      powers_ = simulate_inverter({room, warm});
      if (!cache.empty()) {
        std::string text;
        for (const auto& powers : powers_) text += fmt::format("{:.17g} {:.17g}\n", powers.input_low, powers.input_high);
        write_atomic(cache, text);
      }
    }
    if (lock >= 0) ::close(lock);
    return powers_;
  }

  // Under ctest each test runs in its own process, so the powers are kept in a file named by ctest's
  // process and start time, which the first test to take the lock writes
  static fs::path ctest_cache() {
    if (!std::getenv("OMLEAK_CTEST")) return {};
    std::string parent = std::to_string(::getppid());
    std::string stat = read_text("/proc/" + parent + "/stat");
    size_t end = stat.rfind(')');
    if (end == std::string::npos) throw Error("/proc/" + parent + "/stat: no command name");
    auto fields = split_ws(stat.substr(end + 2));
    if (fields.size() < 20) throw Error("/proc/" + parent + "/stat: no start time");
    fs::path folder = fs::path(OMLEAK_BINARY_DIR) / "verify_work";
    fs::create_directories(folder);
    return folder / ("inverter-ctest-" + parent + "-" + fields[19] + ".txt");
  }

  static void SetUpTestSuite() { fs::remove_all(work); }

  // Keep the folder of a failing run for inspection
  static void TearDownTestSuite() {
    if (!::testing::UnitTest::GetInstance()->failed_test_count()) fs::remove_all(work);
  }

  static std::vector<InverterPowers> powers_;
};

std::vector<InverterPowers> VerifyRun::powers_;

// Values for checks that stop before any simulation
const InverterPowers unused{2.2e-13, 2.7e-12};

TEST_F(VerifyRun, MatchingLibraryPasses) {
  const InverterPowers& powers = simulated()[0];
  fs::path library = write_case("good.lib", library_text("tt_025C_1v80", 1.8, 25, "!A", "A", powers, true));
  VerifyOptions options = options_for(library, "good");
  EXPECT_EQ(run_verify(options), 0);

  std::vector<std::string> rows = split_lines(read_text(options.out / "points.tsv"));
  ASSERT_EQ(rows.size(), 3u);
  EXPECT_NE(rows[1].find("\toff-grid both\tpass"), std::string::npos) << rows[1];
  EXPECT_NE(rows[2].find("\toff-grid both\tpass"), std::string::npos) << rows[2];
  EXPECT_TRUE(fs::exists(options.out / "report.md"));
  EXPECT_TRUE(fs::exists(options.out / "runs" / "tt" / "ngspice.log"));
}

TEST_F(VerifyRun, SwappedWhenMisses) {
  // The two states of inv_1 must differ far beyond the 5% bound for the swap to show
  const InverterPowers& powers = simulated()[0];
  double larger = std::max(powers.input_low, powers.input_high);
  double smaller = std::min(powers.input_low, powers.input_high);
  EXPECT_GT(smaller, 0);
  EXPECT_GT(larger - smaller, 10 * 0.05 * larger) << powers.input_low << " W against " << powers.input_high;

  fs::path library = write_case("swapped.lib", library_text("tt_025C_1v80", 1.8, 25, "A", "!A", powers, true));
  VerifyOptions options = options_for(library, "swapped");
  EXPECT_EQ(run_verify(options), 1);

  std::vector<std::string> rows = split_lines(read_text(options.out / "points.tsv"));
  ASSERT_EQ(rows.size(), 3u);
  EXPECT_NE(rows[1].find("\tmiss"), std::string::npos) << rows[1];
  EXPECT_NE(rows[2].find("\tmiss"), std::string::npos) << rows[2];
}

TEST_F(VerifyRun, LibraryWithoutGridMisses) {
  const InverterPowers& powers = simulated()[0];
  fs::path library = write_case("no_grid.lib", library_text("tt_025C_1v80", 1.8, 25, "!A", "A", powers, false));
  VerifyOptions options = options_for(library, "no_grid");
  EXPECT_EQ(run_verify(options), 1);
  std::string rows = read_text(options.out / "points.tsv");
  EXPECT_NE(rows.find("\tunknown\tmiss"), std::string::npos) << rows;
}

TEST_F(VerifyRun, TwoCornersShareOneDeck) {
  const std::vector<InverterPowers>& powers = simulated();
  fs::path room_library =
      write_case("room.lib", library_text("tt_025C_1v80", 1.8, 25, "!A", "A", powers[0], true));
  fs::path warm_library =
      write_case("warm.lib", library_text("tt_060C_1v60", 1.6, 60, "!A", "A", powers[1], true));
  VerifyOptions options = options_for(room_library, "two_corners");
  options.libraries.push_back(warm_library);
  EXPECT_EQ(run_verify(options), 0);

  // One deck solves both corners in turn
  std::string deck = read_text(options.out / "runs" / "tt" / "verify.sp");
  EXPECT_NE(deck.find("alter v1_vpwr dc=1.8\n"), std::string::npos);
  EXPECT_NE(deck.find("alter v1_vpwr dc=1.6\n"), std::string::npos);
  std::vector<std::string> rows = split_lines(read_text(options.out / "points.tsv"));
  ASSERT_EQ(rows.size(), 5u);
  EXPECT_NE(rows[3].find("tt_060C_1v60"), std::string::npos) << rows[3];
  for (size_t i = 1; i < rows.size(); ++i) EXPECT_NE(rows[i].find("\tpass"), std::string::npos) << rows[i];
  EXPECT_GT(powers[1].input_low, 2 * powers[0].input_low);
}

TEST_F(VerifyRun, CornerVoltageMismatchThrows) {
  fs::path library = write_case("wrong_vdd.lib", library_text("tt_025C_1v80", 1.7, 25, "!A", "A", unused, true));
  std::string error = error_of(options_for(library, "wrong_vdd"));
  EXPECT_NE(error.find("wrong_vdd.lib"), std::string::npos) << error;
  EXPECT_NE(error.find("voltage"), std::string::npos) << error;
}

TEST_F(VerifyRun, UnknownCornerThrows) {
  fs::path library = write_case("nokit.lib", library_text("nokit_025C_1v80", 1.8, 25, "!A", "A", unused, true));
  std::string error = error_of(options_for(library, "nokit"));
  EXPECT_NE(error.find("nokit_025C_1v80"), std::string::npos) << error;
}

TEST_F(VerifyRun, CellInNoClassThrows) {
  std::string text = library_text("tt_025C_1v80", 1.8, 25, "!A", "A", unused, true);
  text.replace(text.find("sky130_fd_sc_hd__inv_1"), 22, "nokit_inv_1");
  fs::path library = write_case("no_class.lib", text);
  std::string error = error_of(options_for(library, "no_class"));
  EXPECT_NE(error.find("no_class.lib:"), std::string::npos) << error;
  EXPECT_NE(error.find("no class"), std::string::npos) << error;
}

// Report each ngspice run as it starts and ends, with the count of runs
TEST_F(VerifyRun, ReportsEachRun) {
  const std::vector<InverterPowers>& powers = simulated();
  fs::path room_library =
      write_case("progress_tt.lib", library_text("tt_025C_1v80", 1.8, 25, "!A", "A", powers[0], true));
  fs::path fast_library =
      write_case("progress_ff.lib", library_text("ff_100C_1v65", 1.65, 100, "!A", "A", powers[0], true));
  VerifyOptions options = options_for(room_library, "progress");
  options.libraries.push_back(fast_library);
  options.workers = 2;

  testing::internal::CaptureStderr();
  run_verify(options);
  std::string progress = testing::internal::GetCapturedStderr();
  std::cout << progress;

  std::regex started(R"(^verify (tt|ff): ngspice run [12] of 2 started, 2 states at 1 corner$)");
  std::regex ended(R"(^verify (tt|ff): ngspice run done after [0-9]+ s, ([12]) of 2 runs ended$)");
  std::smatch match;
  std::map<std::string, int> starts, ends;
  std::vector<int> ended_counts;
  for (const auto& line : split_lines(progress)) {
    if (std::regex_match(line, match, started)) ++starts[match[1]];
    if (std::regex_match(line, match, ended)) {
      EXPECT_EQ(starts[match[1]], 1) << "the run of " << match[1] << " ended before it started";
      ++ends[match[1]];
      ended_counts.push_back(std::stoi(match[2]));
    }
  }
  EXPECT_EQ(starts, (std::map<std::string, int>{{"ff", 1}, {"tt", 1}}));
  EXPECT_EQ(ends, (std::map<std::string, int>{{"ff", 1}, {"tt", 1}}));
  EXPECT_EQ(ended_counts, (std::vector<int>{1, 2}));
}

// A cell with an extracted view is simulated from the file that the configuration names
TEST_F(VerifyRun, ReadsTheExtractedViewOfTheConfiguration) {
  const InverterPowers& powers = simulated()[0];
  fs::path library = write_case("extracted.lib", library_text("tt_025C_1v80", 1.8, 25, "!A", "A", powers, true));
  VerifyOptions options = options_for(library, "extracted");
  options.config = source_dir / "tests" / "cases" / "verify" / "named_view.toml";

  // The kit's inverter misses against the wider one in both states
  std::printf("[ verify   ] the kit inverter's values against tests/cases/verify/inv_wide.spice\n");
  EXPECT_EQ(run_verify(options), 1);
  std::string deck = read_text(options.out / "runs" / "tt" / "verify.sp");
  EXPECT_NE(deck.find(".include \"" + (source_dir / "tests/cases/verify/inv_wide.spice").string() + "\""),
            std::string::npos)
      << deck;
  EXPECT_EQ(deck.find("sky130_fd_sc_hd.spice"), std::string::npos) << deck;
  std::vector<std::string> rows = split_lines(read_text(options.out / "points.tsv"));
  ASSERT_EQ(rows.size(), 3u);
  for (size_t i = 1; i < rows.size(); ++i) EXPECT_NE(rows[i].find("\tmiss"), std::string::npos) << rows[i];

  // A view that extract has not written stops verify
  std::string text = read_text(options.config);
  text.replace(text.find("inv_wide.spice"), 14, "inv_absent.spice");
  fs::path config = work / "absent.toml";
  write_atomic(config, text);
  options.config = config;
  options.out = work / "absent";
  std::string error = error_of(options);
  EXPECT_NE(error.find("the extracted view of sky130_fd_sc_hd__inv_1 does not exist"), std::string::npos) << error;
  EXPECT_NE(error.find("run omleak extract"), std::string::npos) << error;
}

namespace {

// The one range point of the tt surrogate on a first-pass grid of -40 C and 125 C by 1.55 V and 1.85 V
double third_in_inverse(double cold, double hot) {
  double low = 1 / (cold + 273.15), high = 1 / (hot + 273.15);
  return 1 / (low + (high - low) / 3) - 273.15;
}

const Condition range_point{"tt_range_t0_v0", 1.65, third_in_inverse(-40, 125)};

std::string range_file_text(const InverterPowers& powers, double scale, bool both_states = true) {
  std::string text = "section\ttt\ntemps_c\t-40\t125\nvdds\t1.55\t1.85\npoint\ttemp_c\tvdd\tcell\twhen\tpower_w\n";
  text += fmt::format("tt_range_t0_v0\t{:.12g}\t1.65\tsky130_fd_sc_hd__inv_1\t!A\t{:.9e}\n", range_point.temp,
                      scale * powers.input_low);
  if (both_states)
    text += fmt::format("tt_range_t0_v0\t{:.12g}\t1.65\tsky130_fd_sc_hd__inv_1\tA\t{:.9e}\n", range_point.temp,
                        scale * powers.input_high);
  return text;
}

}  // namespace

// The surrogate's prediction at a range point against a second deck of the same point
TEST_F(VerifyRun, RangePointWithinTheBoundPasses) {
  std::printf("[ verify   ] simulating inv_1 in a separate deck at %.3f C, 1.65 V\n", range_point.temp);
  const InverterPowers at_range = simulate_inverter({range_point}).front();
  const InverterPowers& powers = simulated()[0];
  VerifyOptions options =
      options_for(write_case("range.lib", library_text("tt_025C_1v80", 1.8, 25, "!A", "A", powers, true)), "range");
  options.ranges = {write_case("tt_range.tsv", range_file_text(at_range, 1.0))};
  VerifyResult result = verify_libraries(options);
  EXPECT_TRUE(result.misses.empty());
  EXPECT_EQ(result.points, 4u);

  std::string rows = read_text(options.out / "points.tsv");
  EXPECT_NE(rows.find("\ttt_range_t0_v0\tsky130_fd_sc_hd__inv_1\t!A\t"), std::string::npos) << rows;
  EXPECT_NE(read_text(options.out / "report.md").find("## Range points"), std::string::npos);

  // Six per cent high at the range point misses, and names the section whose surrogate it rules out
  options.out = work / "range_high";
  options.ranges = {write_case("tt_range_high.tsv", range_file_text(at_range, 1.06))};
  result = verify_libraries(options);
  ASSERT_EQ(result.misses.size(), 2u);
  EXPECT_EQ(result.misses[0].section, "tt");
  EXPECT_EQ(result.misses[0].corner, "tt_range_t0_v0");
  EXPECT_NEAR(result.misses[0].temp_c, range_point.temp, 1e-6);
  EXPECT_DOUBLE_EQ(result.misses[0].vdd, 1.65);
  EXPECT_NEAR(result.misses[0].error_pct, 6.0, 0.2);
}

TEST_F(VerifyRun, RangeLackingAStateThrows) {
  VerifyOptions options =
      options_for(write_case("range_state.lib", library_text("tt_025C_1v80", 1.8, 25, "!A", "A", unused, true)),
                  "range_state");
  options.ranges = {write_case("tt_one_state.tsv", range_file_text(unused, 1.0, false))};
  std::string error = error_of(options);
  EXPECT_NE(error.find("lacks cell sky130_fd_sc_hd__inv_1 in state A"), std::string::npos) << error;
}

TEST_F(VerifyRun, LibraryOfASectionWithoutItsRangeFileThrows) {
  VerifyOptions options =
      options_for(write_case("range_tt.lib", library_text("tt_025C_1v80", 1.8, 25, "!A", "A", unused, true)),
                  "range_missing");
  options.libraries.push_back(
      write_case("range_ff.lib", library_text("ff_100C_1v65", 1.65, 100, "!A", "A", unused, true)));
  options.ranges = {write_case("tt_range_only.tsv", range_file_text(unused, 1.0))};
  std::string error = error_of(options);
  EXPECT_NE(error.find("no range file is given for section ff"), std::string::npos) << error;
}

// A first-pass line that the libraries do not sample, and a cell that no library lists, stop verify
TEST_F(VerifyRun, RangeOffTheLibrariesThrows) {
  VerifyOptions options =
      options_for(write_case("range_off.lib", library_text("tt_025C_1v80", 1.8, 25, "!A", "A", unused, true)),
                  "range_off");
  std::string text = range_file_text(unused, 1.0);
  std::string shifted = text;
  shifted.replace(shifted.find("vdds\t1.55\t1.85"), 14, "vdds\t1.55\t1.90");
  for (size_t at = shifted.find("\t1.65\t"); at != std::string::npos; at = shifted.find("\t1.65\t", at + 1))
    shifted.replace(at, 6, "\t1.66666666667\t");
  options.ranges = {write_case("tt_range_unsampled.tsv", shifted)};
  std::string error = error_of(options);
  EXPECT_NE(error.find("first-pass voltage 1.9 V is no sample of"), std::string::npos) << error;

  std::string renamed = text;
  for (size_t at = renamed.find("sky130_fd_sc_hd__inv_1"); at != std::string::npos;
       at = renamed.find("sky130_fd_sc_hd__inv_1", at + 1))
    renamed.replace(at, 22, "nokit_inv_1");
  options.ranges = {write_case("tt_range_nokit.tsv", renamed)};
  error = error_of(options);
  EXPECT_NE(error.find("cell nokit_inv_1 is in no library of a corner that section tt serves"), std::string::npos)
      << error;
}
