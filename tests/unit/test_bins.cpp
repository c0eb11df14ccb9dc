// Model bin identity stage
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <string>
#include <sys/wait.h>
#include <unistd.h>

#include "bins.h"
#include "cli_run.h"
#include "util/error.h"
#include "util/files.h"

using namespace omleak;

namespace {

const fs::path source = OMLEAK_SOURCE_DIR;
const fs::path work = fs::path(OMLEAK_BINARY_DIR) / "bins_work" / std::to_string(::getpid());

Corner corner_at(double temp, double vdd) {
  Corner corner;
  corner.name = "tt";
  corner.temp = temp;
  corner.vdd = vdd;
  return corner;
}

// A log of one transistor at two temperatures, as the bins deck prints it
std::string good_log(const std::string& drain_off = "-1.234567890120e-12") {
  std::string text = "Circuit: * omleak bins\n";
  for (const char* temp : {"-40", "100"}) {
    text += std::string("@point ") + temp + " op1\n";
    for (const char* state : {"off1", "on1"})
      for (const char* terminal : {"d", "g", "s", "b"}) {
        std::string value = std::string(terminal) == "d" && std::string(state) == "off1" ? drain_off
                                                                                         : "2.500000000000e-15";
        text += std::string("i(v") + terminal + state + ") = " + value + "\n";
      }
  }
  return text;
}

fs::path write_log(const std::string& name, const std::string& text) {
  fs::path file = work / name;
  write_atomic(file, text);
  return file;
}

std::string error_of(const fs::path& log) {
  try {
    read_bins_log(log, {-40, 100}, 1);
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  size_t at = text.find(from);
  if (at == std::string::npos) throw Error("test log has no " + from);
  return text.replace(at, from.size(), to);
}

}  // namespace

// Conditions of a section

TEST(BinsConditions, ColdestHottestAndHighestInEitherOrder) {
  std::vector<Corner> corners = {corner_at(-40, 1.6), corner_at(100, 1.95), corner_at(25, 1.8)};
  for (int order = 0; order < 2; ++order) {
    BinsConditions conditions = bins_conditions(corners);
    EXPECT_DOUBLE_EQ(conditions.cold, -40);
    EXPECT_DOUBLE_EQ(conditions.hot, 100);
    EXPECT_DOUBLE_EQ(conditions.vdd, 1.95);
    std::reverse(corners.begin(), corners.end());
  }
}

TEST(BinsConditions, OneCornerIsBothEnds) {
  BinsConditions conditions = bins_conditions({corner_at(25, 1.8)});
  EXPECT_DOUBLE_EQ(conditions.cold, 25);
  EXPECT_DOUBLE_EQ(conditions.hot, 25);
}

TEST(BinsConditions, NoCornerThrows) { EXPECT_THROW(bins_conditions({}), Error); }

// The log of a check

TEST(BinsLog, GoodLogGivesEveryValueAsPrinted) {
  BinsValues values = read_bins_log(write_log("good.log", good_log()), {-40, 100}, 1);
  EXPECT_EQ(values.size(), 16u);
  EXPECT_EQ(values.at({"-40", "i(vdoff1)"}), "-1.234567890120e-12");
  EXPECT_EQ(values.at({"100", "i(vbon1)"}), "2.500000000000e-15");
}

TEST(BinsLog, MissingVectorFails) {
  fs::path log = write_log("missing.log", replaced(good_log(), "i(vgon1) = 2.500000000000e-15\n", ""));
  EXPECT_NE(error_of(log).find("no i(vgon1) at -40 C"), std::string::npos) << error_of(log);
}

TEST(BinsLog, GarbledValueFailsWithItsLine) {
  fs::path log = write_log("garbled.log", replaced(good_log(), "-1.234567890120e-12", "-1.2345e-1x2"));
  EXPECT_NE(error_of(log).find("garbled.log:3:"), std::string::npos) << error_of(log);
}

TEST(BinsLog, StalePlotFails) {
  fs::path log = write_log("stale.log", replaced(good_log(), "@point 100 op1", "@point 100 dc1"));
  EXPECT_NE(error_of(log).find("fresh op plot"), std::string::npos) << error_of(log);
}

TEST(BinsLog, TransientFallbackFails) {
  fs::path log = write_log("fallback.log", replaced(good_log(), "@point 100 op1\n", "@point 100 op1\nNote: Transient op started\n"));
  EXPECT_NE(error_of(log).find("reports a failure"), std::string::npos) << error_of(log);
}

TEST(BinsLog, ValueBeforeThePointFails) {
  fs::path log = write_log("early.log", "i(vdoff1) = 1.000000000000e-12\n" + good_log());
  EXPECT_NE(error_of(log).find("before the first point"), std::string::npos) << error_of(log);
}

TEST(BinsLog, MissingLogFails) { EXPECT_THROW(read_bins_log(work / "nokit.log", {-40, 100}, 1), Error); }

// Shipped against the copy

TEST(BinsCompare, LastDigitDiffersInEitherOrder) {
  BinsValues shipped = read_bins_log(write_log("shipped.log", good_log()), {-40, 100}, 1);
  BinsValues copy = read_bins_log(write_log("copy.log", good_log("-1.234567890121e-12")), {-40, 100}, 1);
  using Keys = std::vector<std::pair<std::string, std::string>>;
  Keys expected = {{"-40", "i(vdoff1)"}, {"100", "i(vdoff1)"}};
  EXPECT_EQ(differing_values(shipped, copy), expected);
  EXPECT_EQ(differing_values(copy, shipped), expected);
  EXPECT_TRUE(differing_values(shipped, shipped).empty());
}

TEST(BinsCompare, ValueOfOneSideAloneDiffers) {
  BinsValues shipped = {{{"25", "i(vdoff1)"}, "1.0e-12"}};
  BinsValues copy = shipped;
  copy[{"25", "i(vgoff1)"}] = "0.0e+00";
  EXPECT_EQ(differing_values(shipped, copy).size(), 1u);
  EXPECT_EQ(differing_values(copy, shipped).size(), 1u);
}

// The command on the small library

TEST(BinsCli, SmallLibraryPrintsTheShippedValues) {
  const char* bin = std::getenv("OMLEAK_BIN");
  ASSERT_TRUE(bin && *bin) << "OMLEAK_BIN is not set; run through ctest or set it to the built omleak";
  fs::path out = work / "cli";
  fs::create_directories(out);
  std::string command = "cd " + shell_quoted(source.string()) + " && exec " + shell_quoted(bin) +
                        " --config tests/cases/characterise/small.toml --out " + shell_quoted(out.string()) +
                        " -j 2 bins --report " + shell_quoted((out / "bins.md").string()) + " </dev/null >" +
                        shell_quoted((out / "stdout.txt").string()) + " 2>" + shell_quoted((out / "stderr.txt").string());
  std::printf("[ bins     ] %s\n", command.c_str());
  int status = std::system(command.c_str());
  ASSERT_TRUE(WIFEXITED(status));
  std::string printed = read_text(out / "stdout.txt");
  EXPECT_EQ(WEXITSTATUS(status), 0) << printed << read_text(out / "stderr.txt");
  EXPECT_NE(printed.find("0 differ"), std::string::npos) << printed;
  EXPECT_NE(printed.find("equal the shipped models'"), std::string::npos) << printed;
  EXPECT_NE(read_text(out / "bins.md").find("| sky130_fd_pr__nfet_01v8 |"), std::string::npos);
}
