// Device sums of nand2 !A&!B against a plain ngspice deck
#include <gtest/gtest.h>

#include <array>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <string>

#include <fmt/format.h>

#include "util/error.h"
#include "util/files.h"
#include "util/process.h"
#include "util/spice.h"
#include "viewratios/detail.h"
#include "viewratios_cells.h"

using namespace omleak;
using namespace omleak::viewratios;

namespace {

std::string models() {
  const char* pdk = std::getenv("PDK_ROOT");
  if (!pdk) throw Error("PDK_ROOT is not set, so the models cannot be loaded");
  return std::string(pdk) + "/sky130A/libs.tech/combined/sky130.lib.spice";
}

// Current of a printed source, from a line such as "i(vrecord) = -3.26e-14"
double printed(const std::string& log, const std::string& name) {
  for (const auto& line : split_lines(log)) {
    std::vector<std::string> words = split_ws(line);
    if (words.size() == 3 && words[0] == name && words[1] == "=") return parse_double(words[2], name);
  }
  throw Error("ngspice printed no " + name);
}

}  // namespace

TEST(ViewRatioHand, Nand2OffStackAgainstAPlainDeck) {
  ASSERT_FALSE(find_program("ngspice").empty()) << "ngspice is not on PATH";
  fs::path folder = fs::path(OMLEAK_BINARY_DIR) / "viewratios_hand";
  fs::remove_all(folder);
  fs::create_directories(folder);

  // Device sums through the extraction decks at tt_025C_1v80
  std::cout << "view ratios: simulating the leakage groups of both nand2 views at tt_025C_1v80\n";
  CellDevices cell = cell_devices("sky130_fd_sc_hd__nand2_1", {"A", "B"},
                                  record_view("sky130_fd_sc_hd__nand2_1"),
                                  read_view(nand2_extracted, "extracted.spice", "sky130_fd_sc_hd__nand2_1"));
  DeviceSetup setup;
  setup.models = models();
  setup.gmin = 1e-18;
  setup.deck_template = fs::path(OMLEAK_SOURCE_DIR) / "decks" / "extraction.sp";
  setup.folder = folder;
  setup.copies = folder / "models";
  setup.sections = {{"tt", "tt", {{"tt_025C_1v80", 1.8, 25}}}};
  auto sums = device_sums({cell}, setup);
  const DeviceSum& sum = sums.at(0).at(0).at("tt_025C_1v80");
  std::cout << fmt::format("view ratios: !A&!B through the decks: record {:.4g} fW, extracted {:.4g} fW\n",
                           sum.record_w * 1e15, sum.extracted_w * 1e15);

  // The same two stacks written by hand, each with its drain at 1.8 V and everything else at 0 V
  std::cout << "view ratios: simulating both stacks in a plain deck written here\n";
  std::string deck = "* nand2 !A&!B off stacks, by hand\n.lib \"" + models() + "\" tt\n" +
                     "xr2 0 0 mr 0 sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
                     "xr3 mr 0 yr 0 sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
                     "vrecord yr 0 1.8\n"
                     "xe1 ye 0 me 0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15\n"
                     "xe2 me 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15\n"
                     "vextracted ye 0 1.8\n"
                     ".control\nset numdgt=12\noption temp=25\noption gmin=1e-18\nop\n"
                     "print i(vrecord)\nprint i(vextracted)\nquit\n.endc\n.end\n";
  write_atomic(folder / "hand.sp", deck);
  std::vector<JobResult> results = run_jobs({{"hand", ngspice_batch("ngspice", "hand.sp"), folder, folder / "hand.log"}}, 1);
  ASSERT_TRUE(results[0].error.empty()) << results[0].error;
  ASSERT_EQ(results[0].exit_code, 0);
  std::string log = read_text(folder / "hand.log");
  double record_w = -1.8 * printed(log, "i(vrecord)");
  double extracted_w = -1.8 * printed(log, "i(vextracted)");
  std::cout << fmt::format("view ratios: !A&!B by hand: record {:.4g} fW, extracted {:.4g} fW\n", record_w * 1e15,
                           extracted_w * 1e15);

  // Agree within 1% on each view and on their ratio
  ASSERT_GT(record_w, 0);
  ASSERT_GT(extracted_w, 0);
  EXPECT_NEAR(sum.record_w / record_w, 1, 0.01);
  EXPECT_NEAR(sum.extracted_w / extracted_w, 1, 0.01);
  EXPECT_NEAR(sum.estimate() / (extracted_w / record_w), 1, 0.01);
}
