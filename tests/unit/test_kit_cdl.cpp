// Kit CDL conversion
#include <gtest/gtest.h>

#include <cstdlib>
#include <iostream>
#include <regex>

#include "corners/config.h"
#include "kit/cdl.h"
#include "util/error.h"
#include "util/files.h"

using namespace omleak;

namespace {

const fs::path cdl_source = OMLEAK_SOURCE_DIR;
const fs::path cdl_case = cdl_source / "tests/cases/kit/cdl_cells.cdl";
const fs::path cdl_scratch = fs::path(OMLEAK_BINARY_DIR) / "kit_cdl";

// One cell of the case with a device line replaced
std::string with_line(const std::string& device_line) {
  return ".SUBCKT cdl_one A VGND VNB VPB VPWR Y\n" + device_line + "\n.ENDS cdl_one\n";
}

// Expect the conversion of one cell to fail with every fragment in its message
void expect_failure(const std::string& text, const std::vector<std::string>& fragments) {
  try {
    convert_cdl(text, "case.cdl", {"cdl_one"});
    ADD_FAILURE() << "converted without an error:\n" << text;
  } catch (const Error& error) {
    std::string message = error.what();
    for (const auto& fragment : fragments) EXPECT_NE(message.find(fragment), std::string::npos) << message;
  }
}

}  // namespace

TEST(KitCdl, DevicesBecomeKitInstances) {
  std::cout << "convert both cells of the case\n";
  std::string out = convert_cdl(read_text(cdl_case), cdl_case.string(), {"cdl_nand2", "cdl_inv"});
  std::cout << out;
  EXPECT_NE(out.find(".subckt cdl_nand2 A B VGND VNB VPB VPWR Y\n"), std::string::npos);
  EXPECT_NE(out.find("XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18 m=1\n"), std::string::npos);
  EXPECT_NE(out.find("XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 m=2\n"), std::string::npos);
  EXPECT_NE(out.find("XMN1 sndA B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1\n"), std::string::npos);
  EXPECT_NE(out.find(".subckt cdl_inv A VGND VNB VPB VPWR Y\n"), std::string::npos);
  EXPECT_NE(out.find("XMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.18 m=1\n"), std::string::npos);
  for (const char* dropped : {"mult", "sa=", "sb=", "sd=", "topography", "area", "perim", "PININFO"})
    EXPECT_EQ(out.find(dropped), std::string::npos) << dropped;
  EXPECT_EQ(std::count(out.begin(), out.end(), 'X'), 6);
}

TEST(KitCdl, OnlyTheNamedCellsAreWritten) {
  std::string out = convert_cdl(read_text(cdl_case), cdl_case.string(), {"cdl_inv"});
  EXPECT_EQ(out.find("cdl_nand2"), std::string::npos);
  EXPECT_NE(out.find(".subckt cdl_inv"), std::string::npos);
}

TEST(KitCdl, KitHdllCellsConvert) {
  const char* pdk = std::getenv("PDK_ROOT");
  ASSERT_NE(pdk, nullptr) << "PDK_ROOT is not set";
  fs::path cdl = fs::path(pdk) / "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl";
  std::cout << "convert the kit's hdll inv_1, buf_1 and nand2_1 from " << cdl << "\n";
  std::string out = convert_cdl(read_text(cdl), cdl.string(),
                                {"sky130_fd_sc_hdll__inv_1", "sky130_fd_sc_hdll__buf_1", "sky130_fd_sc_hdll__nand2_1"});
  std::cout << out;

  // Check every device's class and length
  std::regex device(R"(^X\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__(\S+) w=\S+ l=(\S+) m=1$)");
  int pfets = 0, nfets = 0;
  for (const auto& line : split_lines(out)) {
    if (line.empty() || line[0] != 'X') continue;
    std::smatch match;
    ASSERT_TRUE(std::regex_match(line, match, device)) << line;
    if (match[1] == "pfet_01v8_hvt") {
      EXPECT_EQ(match[2], "0.18") << line;
      ++pfets;
    } else {
      EXPECT_EQ(match[1], "nfet_01v8") << line;
      EXPECT_EQ(match[2], "0.15") << line;
      ++nfets;
    }
  }
  EXPECT_EQ(pfets, 5);
  EXPECT_EQ(nfets, 5);
}

TEST(KitCdl, WrittenOnceAndKeptWhenEqual) {
  fs::remove_all(cdl_scratch);
  fs::path converted = cdl_scratch / "kit/cells.spice";
  write_converted_cdl(cdl_case, {"cdl_inv"}, converted);
  ASSERT_TRUE(fs::is_regular_file(converted));
  auto written = fs::last_write_time(converted);
  write_converted_cdl(cdl_case, {"cdl_inv"}, converted);
  EXPECT_EQ(fs::last_write_time(converted), written);

  // Write again when the cells differ
  write_converted_cdl(cdl_case, {"cdl_inv", "cdl_nand2"}, converted);
  EXPECT_NE(read_text(converted).find("cdl_nand2"), std::string::npos);
}

TEST(KitCdl, GarbledLinesFailWithNameAndLine) {
  std::cout << "a class the kit does not have\n";
  expect_failure(with_line("MMN0 Y A VGND VNB nfet_nokit m=1 w=0.65 l=0.15"), {"case.cdl:2", "MMN0", "nfet_nokit"});
  std::cout << "an element that is not a transistor\n";
  expect_failure(with_line("DD0 VNB A diode area=0.1 pj=1.3"), {"case.cdl:2", "DD0", "not a transistor"});
  std::cout << "no l, and a width that is no number\n";
  expect_failure(with_line("MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65"), {"case.cdl:2", "MMN0", "no l"});
  expect_failure(with_line("MMN0 Y A VGND VNB nfet_01v8 m=1 w=wide l=0.15"), {"case.cdl:2", "w=wide"});
  std::cout << "sizes just at and below zero\n";
  expect_failure(with_line("MMN0 Y A VGND VNB nfet_01v8 m=1 w=0 l=0.15"), {"case.cdl:2", "w=0"});
  expect_failure(with_line("MMN0 Y A VGND VNB nfet_01v8 m=0 w=0.65 l=0.15"), {"case.cdl:2", "m=0"});
  std::cout << "mult just past 1\n";
  expect_failure(with_line("MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1.01"), {"case.cdl:2", "mult=1.01"});
  std::cout << "a parameter neither kept nor known\n";
  expect_failure(with_line("MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 delvto=0.1"), {"case.cdl:2", "delvto"});
  expect_failure(with_line("MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 stray"), {"case.cdl:2", "stray"});
  std::cout << "too few nodes\n";
  expect_failure(with_line("MMN0 Y A VGND nfet_01v8"), {"case.cdl:2", "MMN0"});
  std::cout << "a continuation line with nothing before it\n";
  EXPECT_THROW(convert_cdl("+ w=1\n", "case.cdl", {"cdl_one"}), Error);
}

TEST(KitCdl, MissingOrUnendedCellsFail) {
  std::cout << "a cell the CDL does not hold\n";
  try {
    convert_cdl(read_text(cdl_case), cdl_case.string(), {"cdl_nor2"});
    ADD_FAILURE() << "converted a missing cell";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("cdl_nor2"), std::string::npos) << error.what();
  }
  std::cout << "a cell without .ENDS\n";
  EXPECT_THROW(convert_cdl(".SUBCKT cdl_one A Y\nMMN0 Y A VGND VNB nfet_01v8 w=1 l=0.15\n", "case.cdl", {"cdl_one"}),
               Error);
  std::cout << "a cell defined twice\n";
  std::string twice = with_line("MMN0 Y A VGND VNB nfet_01v8 w=1 l=0.15");
  EXPECT_THROW(convert_cdl(twice + twice, "case.cdl", {"cdl_one"}), Error);
  std::cout << "a missing CDL file\n";
  EXPECT_THROW(write_converted_cdl(cdl_scratch / "none.cdl", {"cdl_one"}, cdl_scratch / "none.spice"), Error);
}

TEST(KitCdl, ConfigTakesSpiceOrCdl) {
  fs::create_directories(cdl_scratch);
  std::string base = read_text(cdl_source / "tests/cases/kit/cdl_library.toml");
  std::cout << "the case converts its kit cells on load\n";
  ::setenv("OMLEAK_TEST_OUT", cdl_scratch.c_str(), 1);
  Config config = load_config(cdl_source / "tests/cases/kit/cdl_library.toml", cdl_source);
  EXPECT_EQ(config.kit.cells_spice, cdl_scratch / "kit/cells.spice");
  EXPECT_NE(read_text(config.kit.cells_spice).find(".subckt cdl_nand2"), std::string::npos);

  // Break the kit table in turn
  auto fails = [&](const std::string& from, const std::string& to, const std::string& fragment) {
    std::string text = base;
    size_t at = text.find(from);
    ASSERT_NE(at, std::string::npos) << from;
    text.replace(at, from.size(), to);
    fs::path file = cdl_scratch / "broken.toml";
    write_atomic(file, text);
    try {
      load_config(file, cdl_source);
      ADD_FAILURE() << "loaded with " << to;
    } catch (const Error& error) {
      EXPECT_NE(std::string(error.what()).find(fragment), std::string::npos) << error.what();
    }
  };
  const std::string converted = "converted = \"$OMLEAK_TEST_OUT/kit/cells.spice\"\n";
  fails(converted, "", "'converted'");
  fails(converted, converted + "cells_spice = \"$OMLEAK_TEST_OUT/kit/cells.spice\"\n", "not both");
  fails("cdl_cells.cdl", "no_such.cdl", "does not exist");
}
