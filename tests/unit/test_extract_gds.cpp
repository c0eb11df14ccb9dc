// Cell names of a GDS library
#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <iostream>

#include "extract/extract.h"
#include "util/error.h"
#include "util/files.h"

using namespace omleak;

namespace {

const fs::path gds_scratch = fs::path(OMLEAK_BINARY_DIR) / "extract_gds";

// One GDS record: length, type, data type and payload
std::string gds_record(unsigned char type, unsigned char data, const std::string& payload) {
  size_t length = payload.size() + 4;
  std::string bytes;
  bytes += static_cast<char>(length >> 8);
  bytes += static_cast<char>(length & 0xff);
  bytes += static_cast<char>(type);
  bytes += static_cast<char>(data);
  return bytes + payload;
}

// A structure name as GDS stores it, padded to an even length
std::string gds_name(const std::string& name) { return name.size() % 2 ? name + std::string(1, '\0') : name; }

std::string gds_structure(const std::string& name) {
  return gds_record(0x05, 0x02, std::string(24, '\0')) + gds_record(0x06, 0x06, gds_name(name)) +
         gds_record(0x07, 0x00, "");
}

std::string gds_head() {
  return gds_record(0x00, 0x02, std::string("\x02\x58", 2)) + gds_record(0x01, 0x02, std::string(24, '\0')) +
         gds_record(0x02, 0x06, gds_name("cells")) + gds_record(0x03, 0x05, std::string(16, '\0'));
}

std::string gds_end() { return gds_record(0x04, 0x00, ""); }

fs::path write_gds(const std::string& name, const std::string& bytes) {
  fs::create_directories(gds_scratch);
  fs::path file = gds_scratch / name;
  std::ofstream out(file, std::ios::binary | std::ios::trunc);
  out << bytes;
  return file;
}

// Expect an Error that names the file and holds a fragment
void expect_refused(const fs::path& file, const std::string& fragment) {
  std::cout << "read " << file << ", expecting it refused\n";
  try {
    read_gds_cells(file);
    ADD_FAILURE() << file << " was read as a GDS library";
  } catch (const Error& error) {
    std::string message = error.what();
    std::cout << "  " << message << "\n";
    EXPECT_EQ(message.rfind(file.string() + ": ", 0), 0u) << message;
    EXPECT_NE(message.find(fragment), std::string::npos) << message;
  }
}

}  // namespace

TEST(ExtractGds, NamesItsCells) {
  std::cout << "read a library of two cells, one with a padded name, and zeros after ENDLIB\n";
  fs::path file =
      write_gds("two_cells.gds", gds_head() + gds_structure("inv_1") + gds_structure("nand2_1x") + gds_end() +
                                     std::string(16, '\0'));
  EXPECT_EQ(read_gds_cells(file), (std::set<std::string>{"inv_1", "nand2_1x"}));
}

TEST(ExtractGds, KitLibraryHoldsTheHdllCells) {
  const char* pdk = std::getenv("PDK_ROOT");
  ASSERT_NE(pdk, nullptr) << "PDK_ROOT is not set";
  fs::path file = fs::path(pdk) / "sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds";
  std::cout << "read " << file << "\n";
  std::set<std::string> cells = read_gds_cells(file);
  std::cout << cells.size() << " cells\n";
  for (const char* cell : {"sky130_fd_sc_hdll__inv_1", "sky130_fd_sc_hdll__buf_1", "sky130_fd_sc_hdll__nand2_1"})
    EXPECT_EQ(cells.count(cell), 1u) << cell;
  EXPECT_EQ(cells.count("sky130_fd_sc_hdll__nokit_1"), 0u);
}

TEST(ExtractGds, GarbledLibrariesAreRefused) {
  const std::string head = gds_head();
  const std::string body = head + gds_structure("inv_1");

  expect_refused(write_gds("text.gds", "* not a GDS library\n"), "does not begin with a GDS HEADER record");
  expect_refused(write_gds("empty.gds", ""), "without an ENDLIB record");
  expect_refused(write_gds("no_endlib.gds", body), "ends at byte " + std::to_string(body.size()) +
                                                       " without an ENDLIB record");

  // Cut inside the name record
  std::string whole = body + gds_end();
  size_t name_at = head.size() + 28;
  expect_refused(write_gds("cut.gds", whole.substr(0, name_at + 6)),
                 "the GDS record at byte " + std::to_string(name_at) + " runs past the end of the file");

  // Lengths just below the shortest record, and odd
  std::string short_record = body + std::string("\x00\x02\x07\x00", 4) + gds_end();
  expect_refused(write_gds("short.gds", short_record),
                 "the GDS record at byte " + std::to_string(body.size()) + " gives a length of 2");
  std::string odd_record = body + gds_record(0x07, 0x00, "x") + gds_end();
  expect_refused(write_gds("odd.gds", odd_record), "gives a length of 5");

  // A name record that is not text
  std::string binary_name = head + gds_record(0x05, 0x02, std::string(24, '\0')) +
                            gds_record(0x06, 0x02, gds_name("inv_1")) + gds_record(0x07, 0x00, "") + gds_end();
  expect_refused(write_gds("binary_name.gds", binary_name), "STRNAME record at byte");

  fs::path missing = gds_scratch / "nokit.gds";
  fs::remove(missing);
  expect_refused(missing, "the GDS cannot be read");
}
