// netgen report tests
#include <gtest/gtest.h>

#include <algorithm>
#include <iostream>

#include "extract/extract.h"
#include "util/error.h"
#include "util/files.h"

using namespace omleak;

namespace {

const fs::path report_cases = fs::path(OMLEAK_SOURCE_DIR) / "tests/cases/extract";
const fs::path report_scratch = fs::path(OMLEAK_BINARY_DIR) / "extract_report";

bool quotes(const NetgenReport& report, const std::string& text) {
  return std::any_of(report.quoted.begin(), report.quoted.end(),
                     [&](const std::string& line) { return line.find(text) != std::string::npos; });
}

// Expect an Error that names the file and holds a fragment
void expect_refused(const fs::path& file, const std::string& fragment) {
  std::cout << "read " << file << ", expecting it refused\n";
  try {
    read_netgen_report(file);
    ADD_FAILURE() << file << " was read as a finished report";
  } catch (const Error& error) {
    std::string message = error.what();
    std::cout << "  " << message << "\n";
    EXPECT_NE(message.find(file.string()), std::string::npos) << message;
    EXPECT_NE(message.find(fragment), std::string::npos) << message;
  }
}

// Report lines up to, and without, the first line that starts with the text
std::string lines_before(const std::string& text, const std::string& start) {
  std::string kept;
  for (const std::string& line : split_lines(text)) {
    if (trim(line).rfind(start, 0) == 0) break;
    kept += line + "\n";
  }
  return kept;
}

}  // namespace

TEST(ExtractReport, UniqueMatch) {
  std::cout << "read the report of the kit's nand2_1 layout against the kit's SPICE\n";
  NetgenReport report = read_netgen_report(report_cases / "good.out");
  EXPECT_TRUE(report.match);
  EXPECT_FALSE(report.property_errors);
  EXPECT_EQ(report.result, "Circuits match uniquely.");
  EXPECT_EQ(report.quoted, std::vector<std::string>{"Final result: Circuits match uniquely."});
}

TEST(ExtractReport, PropertyErrorsAreNoMatch) {
  std::cout << "read the report of devices 0.15 um long against a record of 0.18 um\n";
  NetgenReport report = read_netgen_report(report_cases / "property.out");
  EXPECT_FALSE(report.match);
  EXPECT_TRUE(report.property_errors);
  EXPECT_EQ(report.result, "Circuits match uniquely.");
  EXPECT_TRUE(quotes(report, "Property errors were found.")) << "the property-error line is not quoted";
  EXPECT_TRUE(quotes(report, "Netlists match uniquely with property errors."));
  EXPECT_TRUE(quotes(report, "l circuit1: 0.15   circuit2: 0.18")) << "the property values are not quoted";
  EXPECT_TRUE(quotes(report, "sky130_fd_pr__nfet_01v8:2 vs. sky130_fd_pr__nfet_01v8:2:"));
}

TEST(ExtractReport, MissingDeviceIsNoMatch) {
  std::cout << "read the report of the nand2_1 layout against a record that lacks one device\n";
  NetgenReport report = read_netgen_report(report_cases / "mismatch.out");
  EXPECT_FALSE(report.match);
  EXPECT_FALSE(report.property_errors);
  EXPECT_EQ(report.result, "Top level cell failed pin matching.");
  EXPECT_TRUE(quotes(report, "Final result: Top level cell failed pin matching."));
  EXPECT_TRUE(quotes(report, "Netlists do not match."));
}

TEST(ExtractReport, ErrorLineBeforeAUniqueMatchIsNoMatch) {
  std::cout << "add a mismatch line ahead of a unique match\n";
  std::string text = read_text(report_cases / "good.out");
  size_t at = text.find("Netlists match uniquely.");
  ASSERT_NE(at, std::string::npos);
  text.insert(at, "Netlists do not match.\n");
  fs::path file = report_scratch / "error_before_match.out";
  write_atomic(file, text);
  NetgenReport report = read_netgen_report(file);
  EXPECT_FALSE(report.match);
  EXPECT_FALSE(report.property_errors);
  EXPECT_TRUE(quotes(report, "Netlists do not match."));
}

TEST(ExtractReport, EmptyOrCutShortIsRefused) {
  const std::string good = read_text(report_cases / "good.out");

  fs::path empty = report_scratch / "empty.out";
  write_atomic(empty, "");
  expect_refused(empty, "is empty");

  fs::path blank = report_scratch / "blank.out";
  write_atomic(blank, "\n\n  \n");
  expect_refused(blank, "is empty");

  fs::path before_result = report_scratch / "before_result.out";
  write_atomic(before_result, lines_before(good, "Final result:"));
  expect_refused(before_result, "holds no \"Final result:\" line");

  fs::path at_result = report_scratch / "at_result.out";
  write_atomic(at_result, lines_before(good, "."));
  ASSERT_NE(read_text(at_result).find("Final result: Circuits match uniquely."), std::string::npos);
  expect_refused(at_result, "without the closing line");

  fs::path missing = report_scratch / "nokit.out";
  fs::remove(missing);
  expect_refused(missing, "netgen wrote no report");
}

TEST(ExtractReport, ResultOnTheNextLine) {
  std::cout << "read a final result that netgen broke onto the next line, as in its log\n";
  std::string text = read_text(report_cases / "good.out");
  size_t at = text.find("Final result: Circuits match uniquely.");
  ASSERT_NE(at, std::string::npos);
  text.replace(at, std::string("Final result: ").size(), "Final result: \n");
  fs::path file = report_scratch / "broken_result.out";
  write_atomic(file, text);
  NetgenReport report = read_netgen_report(file);
  EXPECT_TRUE(report.match);
  EXPECT_EQ(report.result, "Circuits match uniquely.");
}
