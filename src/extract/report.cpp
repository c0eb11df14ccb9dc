// netgen's LVS report
#include "extract/extract.h"

#include <algorithm>
#include <cctype>

#include "util/error.h"
#include "util/files.h"

namespace omleak {

namespace {

const std::string final_marker = "Final result:";
const std::string unique_match = "Circuits match uniquely.";
const std::string property_marker = "Property errors were found.";

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// Lines that tell of a mismatch or a property error anywhere in the report
bool is_error_line(const std::string& line) {
  std::string text = lower(line);
  if (text.rfind("warning", 0) == 0) return false;
  for (const char* word : {"error", "do not match", "mismatch", "failed"})
    if (text.find(word) != std::string::npos) return true;
  return text.find("circuit1:") != std::string::npos && text.find("circuit2:") != std::string::npos;
}

}  // namespace

NetgenReport read_netgen_report(const fs::path& file) {
  const std::string name = file.string();
  if (!fs::exists(file)) fail_in(name, "netgen wrote no report");
  std::vector<std::string> lines = split_lines(read_text(file));
  for (std::string& line : lines) line = trim(line);
  if (std::all_of(lines.begin(), lines.end(), [](const std::string& line) { return line.empty(); }))
    fail_in(name, "netgen's report is empty");

  // Find the last final result
  size_t at = lines.size();
  for (size_t i = 0; i < lines.size(); ++i)
    if (lines[i].rfind(final_marker, 0) == 0) at = i;
  if (at == lines.size())
    fail_in(name, "netgen's report holds no \"" + final_marker + "\" line, so it was cut short or netgen stopped early");

  NetgenReport report;
  report.file = file;
  report.quoted.push_back(lines[at]);
  report.result = trim(lines[at].substr(final_marker.size()));

  // Take the result from the next line when netgen broke it there
  size_t next = at + 1;
  if (report.result.empty()) {
    while (next < lines.size() && lines[next].empty()) ++next;
    if (next == lines.size()) fail_in(name, "netgen's report ends at \"" + final_marker + "\" with no result");
    report.result = lines[next];
    report.quoted.back() += " " + lines[next];
    ++next;
  }

  // Require the closing line of a finished report after a match
  while (next < lines.size() && lines[next].empty()) ++next;
  if (report.result == unique_match && next == lines.size())
    fail_in(name, "netgen's report ends at its final result without the closing line, so it was cut short");
  for (; next < lines.size() && !lines[next].empty() && lines[next] != "."; ++next)
    report.quoted.push_back(lines[next]);

  // Quote every mismatch and property error, each property error after the devices it compares
  bool errors = false;
  std::vector<std::string> found;
  for (size_t i = 0; i < lines.size(); ++i) {
    if (!is_error_line(lines[i])) continue;
    errors = true;
    if (i >= at) continue;
    if (i > 0 && lines[i - 1].find(" vs. ") != std::string::npos) found.push_back(lines[i - 1]);
    found.push_back(lines[i]);
  }
  report.quoted.insert(report.quoted.begin(), found.begin(), found.end());
  report.match = report.result == unique_match && !errors;
  report.property_errors = report.result == unique_match &&
                           std::find(lines.begin() + at, lines.end(), property_marker) != lines.end();
  return report;
}

}  // namespace omleak
