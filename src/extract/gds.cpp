// Cell names of a GDS library
#include "extract/extract.h"

#include <fstream>
#include <iterator>

#include <fmt/format.h>

#include "util/error.h"
#include "util/files.h"

namespace omleak {

namespace {

// GDSII record types
constexpr unsigned char header_record = 0x00;
constexpr unsigned char endlib_record = 0x04;
constexpr unsigned char strname_record = 0x06;
constexpr unsigned char ascii_data = 0x06;

}  // namespace

std::set<std::string> read_gds_cells(const fs::path& file) {
  const std::string name = file.string();
  std::ifstream in(file, std::ios::binary);
  if (!in) fail_in(name, "the GDS cannot be read");
  std::string bytes((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  auto byte = [&](size_t at) { return static_cast<unsigned char>(bytes[at]); };

  // Walk the records up to ENDLIB
  std::set<std::string> cells;
  size_t at = 0;
  bool first = true;
  while (true) {
    if (at + 4 > bytes.size())
      fail_in(name, fmt::format("the GDS ends at byte {} without an ENDLIB record, so it was cut short", bytes.size()));
    size_t length = static_cast<size_t>(byte(at)) << 8 | byte(at + 1);
    unsigned char type = byte(at + 2);
    unsigned char data = byte(at + 3);
    if (first && (type != header_record || length < 4))
      fail_in(name, "the file does not begin with a GDS HEADER record, so it is no GDS library");
    first = false;
    if (length < 4 || length % 2 != 0)
      fail_in(name, fmt::format("the GDS record at byte {} gives a length of {}, which GDS does not allow", at, length));
    if (at + length > bytes.size())
      fail_in(name, fmt::format("the GDS record at byte {} runs past the end of the file at byte {}, so it was cut short",
                                at, bytes.size()));
    if (type == endlib_record) break;

    // Take each cell's name, without the padding
    if (type == strname_record) {
      if (data != ascii_data)
        fail_in(name, fmt::format("the GDS STRNAME record at byte {} does not hold text", at));
      std::string cell = bytes.substr(at + 4, length - 4);
      while (!cell.empty() && cell.back() == '\0') cell.pop_back();
      cells.insert(cell);
    }
    at += length;
  }
  return cells;
}

}  // namespace omleak
