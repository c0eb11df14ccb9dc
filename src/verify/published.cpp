// Published libraries against what verify read
#include <algorithm>
#include <cstdio>
#include <map>
#include <sstream>

#include <fmt/format.h>

#include "util/error.h"
#include "util/files.h"
#include "verify/verify.h"

namespace omleak {

namespace {

const char* const read_header = "library\tcorner\tcopy\tpoints\tmisses";

size_t parse_count(const std::string& text, const std::string& file, int line) {
  if (text.empty() || text.find_first_not_of("0123456789") != std::string::npos)
    fail_at(file, line, "\"" + text + "\" is no count");
  return std::stoul(text);
}

struct LastRead {
  fs::path pass;
  ReadLibrary row;
};

}  // namespace

std::string format_read_libraries(const std::vector<ReadLibrary>& rows) {
  std::string text = std::string(read_header) + "\n";
  for (const auto& row : rows)
    text += fmt::format("{}\t{}\t{}\t{}\t{}\n", row.file.string(), row.corner, row.copy, row.points, row.misses);
  return text;
}

std::vector<ReadLibrary> read_read_libraries(const fs::path& file) {
  auto lines = split_lines(read_text(file));
  if (lines.empty() || lines[0] != read_header) fail_at(file.string(), 1, "missing or wrong column header");
  std::vector<ReadLibrary> rows;
  for (size_t i = 1; i < lines.size(); ++i) {
    int line = static_cast<int>(i + 1);
    if (trim(lines[i]).empty()) continue;
    std::vector<std::string> columns;
    std::stringstream stream(lines[i]);
    std::string column;
    while (std::getline(stream, column, '\t')) columns.push_back(column);
    if (columns.size() != 5) fail_at(file.string(), line, "expected 5 columns");
    for (size_t c = 0; c < 3; ++c)
      if (columns[c].empty()) fail_at(file.string(), line, "empty column " + std::to_string(c + 1));
    rows.push_back({columns[0], columns[1], columns[2], parse_count(columns[3], file.string(), line),
                    parse_count(columns[4], file.string(), line)});
  }
  return rows;
}

std::vector<std::string> check_published(const fs::path& verify_folder, const fs::path& lib_folder) {
  // Take the last pass that read each corner
  std::map<std::string, LastRead> last;
  for (int pass = 1;; ++pass) {
    fs::path folder = pass == 1 ? verify_folder : verify_folder / ("pass-" + std::to_string(pass));
    if (pass > 1 && !fs::exists(folder)) break;
    for (const auto& row : read_read_libraries(folder / "libraries.tsv")) last[row.corner] = {folder, row};
  }

  // Each published file as verify read it, and without a miss
  std::vector<std::string> faults;
  std::map<std::string, bool> published;
  if (fs::is_directory(lib_folder))
    for (const auto& entry : fs::recursive_directory_iterator(lib_folder)) {
      if (entry.path().extension() != ".lib") continue;
      const std::string corner = entry.path().parent_path().filename().string();
      published[corner] = true;
      auto found = last.find(corner);
      if (found == last.end()) {
        faults.push_back(entry.path().string() + ": no verify pass read corner " + corner);
        continue;
      }
      const auto& [pass, row] = found->second;
      if (row.misses > 0)
        faults.push_back(fmt::format("{}: published, but its last verify pass ({}) found {} misses",
                                     entry.path().string(), pass.string(), row.misses));
      if (read_text(pass / "libraries" / row.copy) != read_text(entry.path()))
        faults.push_back(entry.path().string() + ": differs from the copy that verify read (" +
                         (pass / "libraries" / row.copy).string() + ")");
    }

  // Every corner that passed is published
  for (const auto& [corner, read] : last)
    if (read.row.misses == 0 && !published.count(corner))
      faults.push_back(fmt::format("corner {} passed verify in {} but is not published under {}", corner,
                                   read.pass.string(), lib_folder.string()));
  if (published.empty() && faults.empty()) faults.push_back("no library is published under " + lib_folder.string());
  return faults;
}

int run_check_published(const fs::path& verify_folder, const fs::path& lib_folder) {
  auto faults = check_published(verify_folder, lib_folder);
  for (const auto& fault : faults) std::printf("published: FAIL %s\n", fault.c_str());
  if (!faults.empty()) return 1;
  size_t count = 0;
  for (const auto& entry : fs::recursive_directory_iterator(lib_folder))
    count += entry.path().extension() == ".lib";
  std::printf("published: %zu libraries, each byte for byte the file that its last verify pass read and passed\n",
              count);
  return 0;
}

}  // namespace omleak
