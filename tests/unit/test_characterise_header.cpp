// Corner headers from a gzipped kit Liberty pattern
#include <gtest/gtest.h>

#include <optional>
#include <string>

#include "corners/config.h"
#include "liberty/liberty.h"
#include "section.h"
#include "util/error.h"
#include "util/files.h"
#include "gzip_case.h"

using namespace omleak;

namespace {

Corner corner(const std::string& name, double vdd, double temp) {
  Corner entry;
  entry.name = name;
  entry.process = name.substr(0, 2);
  entry.vdd = vdd;
  entry.temp = temp;
  entry.section = entry.process;
  return entry;
}

}  // namespace

// A shipped corner takes its own gzipped header, and the others the template's units, read once
TEST(CornerHeader, GzippedKitHeaders) {
  fs::path folder = fs::path(OMLEAK_BINARY_DIR) / "corner_header_cases";
  fs::remove_all(folder);
  fs::create_directories(folder);
  const std::string text = read_text(fs::path(OMLEAK_SOURCE_DIR) / "tests/cases/liberty/small_header.lib");
  fs::path shipped = write_gzip(text, folder / "kit__tt_025C_1v80.lib.gz");
  std::cout << "header: " << shipped.string() << std::endl;

  Config config;
  config.file = folder / "library.toml";
  config.kit.liberty_pattern = (folder / "kit__{corner}.lib.gz").string();
  config.kit.header_template = "tt_025C_1v80";

  std::optional<KitHeader> base;
  KitHeader own = corner_header(config, corner("tt_025C_1v80", 1.8, 25), base);
  EXPECT_EQ(own.library, "small");
  EXPECT_EQ(own.default_operating_conditions, "typical");
  EXPECT_FALSE(base) << "a shipped corner needs no template";

  KitHeader hot = corner_header(config, corner("tt_100C_1v80", 1.8, 100), base);
  ASSERT_TRUE(base);
  EXPECT_EQ(hot.leakage_power_unit, "1pW");
  EXPECT_EQ(hot.default_operating_conditions, "tt_100C_1v80");
  ASSERT_EQ(hot.operating_conditions.size(), 1u);
  EXPECT_DOUBLE_EQ(hot.operating_conditions[0].temperature, 100);

  // The second unshipped corner takes the template already read
  fs::remove(shipped);
  KitHeader cold = corner_header(config, corner("ss_n40C_1v60", 1.6, -40), base);
  EXPECT_EQ(cold.default_operating_conditions, "ss_n40C_1v60");
  EXPECT_DOUBLE_EQ(cold.operating_conditions[0].voltage, 1.6);

  // Without the template file a fresh read fails with its path
  std::optional<KitHeader> fresh;
  try {
    corner_header(config, corner("tt_100C_1v80", 1.8, 100), fresh);
    ADD_FAILURE() << "a missing template file was read";
  } catch (const Error& error) {
    EXPECT_EQ(std::string(error.what()), shipped.string() + ": cannot be read");
  }

  // A truncated shipped file fails with its path
  std::string bytes = read_text(write_gzip(text, shipped));
  write_atomic(shipped, bytes.substr(0, bytes.size() - 3));
  try {
    corner_header(config, corner("tt_025C_1v80", 1.8, 25), fresh);
    ADD_FAILURE() << "a truncated shipped header was read";
  } catch (const Error& error) {
    EXPECT_EQ(std::string(error.what()), shipped.string() + ": gzip stream ends early, so the file is truncated");
  }
}
