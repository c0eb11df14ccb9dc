// Gzipped Liberty files, written at run time from the text cases
#include <gtest/gtest.h>

#include <cstdint>
#include <cstdlib>
#include <string>

#include <zlib.h>

#include "liberty/liberty.h"
#include "util/error.h"
#include "util/files.h"

using namespace omleak;

namespace {

const fs::path cases = fs::path(OMLEAK_SOURCE_DIR) / "tests/cases/liberty";

fs::path scratch(const std::string& name) {
  fs::path folder = fs::path(OMLEAK_BINARY_DIR) / "liberty_gzip_cases";
  fs::create_directories(folder);
  return folder / name;
}

// One gzip member holding the text
std::string gzip(const std::string& text) {
  z_stream stream{};
  if (deflateInit2(&stream, Z_DEFAULT_COMPRESSION, Z_DEFLATED, 16 + MAX_WBITS, 8, Z_DEFAULT_STRATEGY) != Z_OK)
    throw Error("deflateInit2 failed");
  std::string out(deflateBound(&stream, text.size()), '\0');
  stream.next_in = reinterpret_cast<Bytef*>(const_cast<char*>(text.data()));
  stream.avail_in = static_cast<uInt>(text.size());
  stream.next_out = reinterpret_cast<Bytef*>(out.data());
  stream.avail_out = static_cast<uInt>(out.size());
  int status = deflate(&stream, Z_FINISH);
  out.resize(stream.total_out);
  deflateEnd(&stream);
  if (status != Z_STREAM_END) throw Error("deflate did not finish");
  return out;
}

fs::path write_bytes(const std::string& name, const std::string& bytes) {
  fs::path file = scratch(name);
  write_atomic(file, bytes);
  return file;
}

// The error of reading a file as Liberty text
std::string read_error(const fs::path& file) {
  try {
    read_liberty_text(file);
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

void expect_error(const fs::path& file, const std::string& fragment) {
  std::string message = read_error(file);
  EXPECT_EQ(message.rfind(file.string() + ": ", 0), 0u) << "the error does not start with the file: " << message;
  EXPECT_NE(message.find(fragment), std::string::npos) << message;
}

}  // namespace

TEST(LibertyGzip, HeaderReadsAsFromPlainText) {
  std::string text = read_text(cases / "small_header.lib");
  fs::path file = write_bytes("small_header.lib.gz", gzip(text));
  std::cout << "gzip: " << file.string() << ", " << text.size() << " bytes of text" << std::endl;
  EXPECT_EQ(read_liberty_text(file), text);

  KitHeader plain = read_kit_header(cases / "small_header.lib");
  KitHeader inflated = read_kit_header(file);
  EXPECT_EQ(inflated.file, file);
  EXPECT_EQ(inflated.library, plain.library);
  EXPECT_EQ(inflated.leakage_power_unit, plain.leakage_power_unit);
  EXPECT_EQ(inflated.default_operating_conditions, plain.default_operating_conditions);
  ASSERT_EQ(inflated.operating_conditions.size(), plain.operating_conditions.size());
  EXPECT_DOUBLE_EQ(inflated.operating_conditions[1].temperature, plain.operating_conditions[1].temperature);
  EXPECT_EQ(inflated.voltage_map, plain.voltage_map);
}

// A parse error inside the inflated text names the gzip file and the line of the text
TEST(LibertyGzip, ParseErrorNamesTheFileAndLine) {
  std::string text = read_text(cases / "missing_semicolon.lib");
  fs::path file = write_bytes("missing_semicolon.lib.gz", gzip(text));
  std::string plain_error, gzip_error;
  try {
    read_kit_header(cases / "missing_semicolon.lib");
  } catch (const Error& error) {
    plain_error = error.what();
  }
  try {
    read_kit_header(file);
  } catch (const Error& error) {
    gzip_error = error.what();
  }
  ASSERT_FALSE(plain_error.empty());
  std::string plain_place = (cases / "missing_semicolon.lib").string();
  EXPECT_EQ(gzip_error, file.string() + plain_error.substr(plain_place.size()));
}

// Text larger than either buffer of the reader, and two members in one file
TEST(LibertyGzip, LongTextAndTwoMembers) {
  std::string text;
  std::uint32_t state = 12345;
  while (text.size() < 3000000) {
    state = state * 1664525u + 1013904223u;
    text += "  value : " + std::to_string(state % 100000) + ";\n";
  }
  fs::path file = write_bytes("long.lib.gz", gzip(text));
  EXPECT_EQ(read_liberty_text(file), text);

  fs::path twice = write_bytes("two_members.lib.gz", gzip("first\n") + gzip("second\n"));
  EXPECT_EQ(read_liberty_text(twice), "first\nsecond\n");
}

TEST(LibertyGzip, TruncatedFileFailsWithItsPath) {
  std::string bytes = gzip(read_text(cases / "small_header.lib"));
  expect_error(write_bytes("cut_trailer.lib.gz", bytes.substr(0, bytes.size() - 4)), "truncated");
  expect_error(write_bytes("cut_middle.lib.gz", bytes.substr(0, bytes.size() / 2)), "truncated");
  expect_error(write_bytes("cut_header.lib.gz", bytes.substr(0, 5)), "truncated");
}

TEST(LibertyGzip, GarbledFileFailsWithItsPath) {
  std::string bytes = gzip(read_text(cases / "small_header.lib"));

  // A changed byte of the CRC in the trailer
  std::string crc = bytes;
  crc[crc.size() - 6] = static_cast<char>(crc[crc.size() - 6] ^ 0x55);
  expect_error(write_bytes("bad_crc.lib.gz", crc), "incorrect data check");

  // A changed byte of the length in the trailer
  std::string length = bytes;
  length[length.size() - 2] = static_cast<char>(length[length.size() - 2] ^ 0x01);
  expect_error(write_bytes("bad_length.lib.gz", length), "not a valid gzip file");

  // A changed magic number
  std::string magic = bytes;
  magic[1] = 'x';
  expect_error(write_bytes("bad_magic.lib.gz", magic), "not a valid gzip file");

  // Plain text under a gzip name
  expect_error(write_bytes("plain.lib.gz", read_text(cases / "small_header.lib")), "not a valid gzip file");

  // Bytes after the end of the stream
  expect_error(write_bytes("trailing.lib.gz", bytes + "library"), "after the end of its gzip stream");

  // No bytes at all
  expect_error(write_bytes("empty.lib.gz", ""), "is empty");
}

// A changed byte in the compressed data fails, wherever it lies
TEST(LibertyGzip, EveryChangedDataByteFails) {
  std::string bytes = gzip(read_text(cases / "small_header.lib"));
  std::cout << "gzip: changing each of " << bytes.size() - 18 << " data bytes in turn" << std::endl;
  size_t passed = 0;
  for (size_t at = 10; at + 8 < bytes.size(); ++at) {
    std::string garbled = bytes;
    garbled[at] = static_cast<char>(garbled[at] ^ 0x24);
    std::string message = read_error(write_bytes("garbled_byte.lib.gz", garbled));
    if (message.empty()) {
      ++passed;
      ADD_FAILURE() << "byte " << at << " changed and the file still read";
    }
  }
  EXPECT_EQ(passed, 0u);
}

TEST(LibertyGzip, MissingFileFailsAsBefore) {
  fs::path file = scratch("nokit.lib.gz");
  fs::remove(file);
  expect_error(file, "cannot be read");
  std::string message;
  try {
    read_kit_header(file);
  } catch (const Error& error) {
    message = error.what();
  }
  EXPECT_EQ(message, file.string() + ": cannot be read");
}

// The kit's gzipped hdll header of each shipped corner, read from the kit at run time
TEST(LibertyGzip, KitHdllHeaders) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set";
  struct Shipped {
    const char* corner;
    double temperature, voltage;
  };
  for (const Shipped& shipped : {Shipped{"tt_025C_1v80", 25, 1.8}, Shipped{"ss_n40C_1v44", -40, 1.44},
                                 Shipped{"ff_100C_1v95", 100, 1.95}}) {
    fs::path file = fs::path(root) / "sky130_fd_sc_hdll/nldm" / ("sky130_fd_sc_hdll__" + std::string(shipped.corner) + ".lib.gz");
    std::cout << "gzip: reading " << file.string() << std::endl;
    KitHeader header = read_kit_header(file);
    EXPECT_EQ(header.library, "sky130_fd_sc_hdll__" + std::string(shipped.corner));
    EXPECT_EQ(header.default_operating_conditions, shipped.corner);
    ASSERT_EQ(header.operating_conditions.size(), 1u);
    EXPECT_DOUBLE_EQ(header.operating_conditions[0].temperature, shipped.temperature);
    EXPECT_DOUBLE_EQ(header.operating_conditions[0].voltage, shipped.voltage);
    EXPECT_GT(leakage_unit_watts(header), 0);
  }
}
