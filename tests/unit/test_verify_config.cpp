// Verify's reading of the library name and the kit Liberty pattern
#include <gtest/gtest.h>

#include <string>

#include "util/error.h"
#include "util/files.h"
#include "verify/detail.h"

using namespace omleak;

namespace {

const fs::path source_dir = OMLEAK_SOURCE_DIR;

// The minimal configuration with `old_text` replaced, written under the build folder
fs::path changed_case(const std::string& name, const std::string& old_text, const std::string& new_text) {
  std::string text = read_text(source_dir / "tests/cases/config/minimal.toml");
  size_t at = text.find(old_text);
  if (at == std::string::npos) throw Error("minimal.toml holds no " + old_text);
  text.replace(at, old_text.size(), new_text);
  fs::path file = fs::path(OMLEAK_BINARY_DIR) / "verify_config_cases" / (name + ".toml");
  write_atomic(file, text);
  return file;
}

const std::string range_line = "vdd_range_v = [1.28, 1.95]";

// [library] after the kit's last line, which is line 9 of the minimal case
fs::path library_case(const std::string& name, const std::string& body) {
  return changed_case(name, range_line, range_line + "\n\n[library]\n" + body);
}

void expect_error_at(const fs::path& file, int line, const std::string& fragment) {
  SCOPED_TRACE(file.string());
  try {
    verify::read_config(file, source_dir);
    ADD_FAILURE() << "no Error was thrown";
  } catch (const Error& error) {
    std::string message = error.what();
    std::string place = file.string() + ":" + std::to_string(line) + ": ";
    EXPECT_EQ(message.rfind(place, 0), 0u) << message << "\nexpected it to start with " << place;
    EXPECT_NE(message.find(fragment), std::string::npos) << message << "\nexpected it to hold " << fragment;
  }
}

}  // namespace

TEST(VerifyReadConfig, LibraryNameDefaultsToOmleak) {
  EXPECT_EQ(verify::read_config(source_dir / "tests/cases/config/minimal.toml", source_dir).library_name, "omleak");
}

TEST(VerifyReadConfig, LibraryNameIsRead) {
  fs::path file = library_case("named", "name = \"omleak_hdll\"");
  EXPECT_EQ(verify::read_config(file, source_dir).library_name, "omleak_hdll");
}

TEST(VerifyReadConfig, BadLibraryNameFailsAtItsLine) {
  std::cout << "verify config: refusing bad library names" << std::endl;
  expect_error_at(library_case("empty", "name = \"\""), 12, "library name is empty");
  expect_error_at(library_case("spaced", "name = \"omleak hdll\""), 12, "only letters, digits");
  expect_error_at(library_case("slashed", "name = \"lib/omleak\""), 12, "only letters, digits");
  expect_error_at(library_case("doubled", "name = \"omleak__hdll\""), 12, "two underscores in a row");
  expect_error_at(library_case("trailing", "name = \"omleak_\""), 12, "must not end with an underscore");
  expect_error_at(library_case("digit", "name = \"9lib\""), 12, "must start with a letter");
  expect_error_at(library_case("number", "name = 3"), 12, "name is not a string");
}

TEST(VerifyReadConfig, UnknownLibraryKeyFailsAtItsLine) {
  expect_error_at(library_case("unknown_key", "name = \"omleak_hdll\"\ncells = []"), 13, "unknown key cells in [library]");
  expect_error_at(library_case("no_name", "cells = []"), 12, "unknown key cells in [library]");
  expect_error_at(changed_case("not_a_table", "[kit]", "library = \"omleak\"\n\n[kit]"), 3, "[library] is not a table");
}

TEST(VerifyReadConfig, MissingLibraryNameFails) {
  fs::path file = library_case("empty_table", "");
  try {
    verify::read_config(file, source_dir);
    ADD_FAILURE() << "a [library] without a name was read";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find(file.string() + ":11: missing key name"), std::string::npos)
        << error.what();
  }
}

TEST(VerifyReadConfig, LibertyPatternEndsInLibOrLibGz) {
  const std::string plain = "sky130_fd_sc_hd__{corner}.lib\"";
  fs::path gzipped = changed_case("gzipped", plain, "sky130_fd_sc_hd__{corner}.lib.gz\"");
  EXPECT_NE(verify::read_config(gzipped, source_dir).kit_liberty.find("__{corner}.lib.gz"), std::string::npos);
  expect_error_at(changed_case("bz2", plain, "sky130_fd_sc_hd__{corner}.lib.bz2\""), 6, "must end in .lib, or in .lib.gz");
  expect_error_at(changed_case("bare_gz", plain, "sky130_fd_sc_hd__{corner}.gz\""), 6, "must end in .lib, or in .lib.gz");
}

TEST(VerifyReadConfig, HdllConfigurationNamesItsLibrary) {
  EXPECT_EQ(verify::read_config(source_dir / "config/library_hdll.toml", source_dir).library_name, "omleak_hdll");
}
