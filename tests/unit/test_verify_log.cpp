// Verify deck and log reader
#include <gtest/gtest.h>

#include <set>
#include <string>
#include <vector>

#include "util/error.h"
#include "util/files.h"
#include "verify/detail.h"

using namespace omleak;
using namespace omleak::verify;

namespace {

const std::string cases = std::string(OMLEAK_SOURCE_DIR) + "/tests/cases/verify/";

const char* const netlist =
    "* test inverter\n"
    ".subckt test_inv A VGND VNB\n"
    "+ VPB VPWR Y\n"
    "xn VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    "xp VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    ".ends\n";

LibCell inverter() {
  LibCell cell;
  cell.name = "test_inv";
  cell.line = 10;
  cell.pins = {{"A", "input", "", 20}, {"Y", "output", "(!A)", 24}};
  cell.states = {{"!A", {0}, 2.2e-4, 12}, {"A", {1}, 8.2e-6, 16}};
  return cell;
}

std::vector<Probe> probes() {
  LibCell cell = inverter();
  Subckt subckt = find_subckt(netlist, "test_inv", "test_inv.spice");
  return {make_probe(1, cell, cell.states[0], subckt, "test.lib"),
          make_probe(2, cell, cell.states[1], subckt, "test.lib")};
}

std::vector<CornerRun> corners() {
  return {{"tt_025C_1v80", 1.8, 25}, {"tt_060C_1v60", 1.6, 60}};
}

std::vector<std::vector<double>> read_case(const std::string& name) {
  std::string file = cases + name;
  return read_log(read_text(file), file, corners(), probes());
}

std::string error_of(const std::string& name) {
  try {
    read_case(name);
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

}  // namespace

TEST(VerifyDeck, FindsSubcktWithContinuation) {
  Subckt subckt = find_subckt(netlist, "TEST_INV", "test_inv.spice");
  EXPECT_EQ(subckt.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  EXPECT_EQ(subckt.line, 2);
  EXPECT_NE(subckt.text.find("xp VPWR"), std::string::npos);
  EXPECT_THROW(find_subckt(netlist, "nokit_inv", "test_inv.spice"), Error);
  EXPECT_THROW(find_subckt(".subckt test_inv A Y\nm1 a b c d n\n", "test_inv", "open.spice"), Error);
}

TEST(VerifyDeck, ProbeDrivesEveryPortButOutputs) {
  std::vector<Probe> list = probes();
  const Probe& low = list[0];
  ASSERT_EQ(low.sources.size(), 5u);
  EXPECT_EQ(low.sources[0].name, "v1_a");
  EXPECT_FALSE(low.sources[0].high);
  EXPECT_EQ(low.sources[3].node, "s1_vpb");
  EXPECT_TRUE(low.sources[3].high);
  ASSERT_EQ(low.outputs.size(), 1u);
  EXPECT_TRUE(low.outputs[0].high);
  EXPECT_FALSE(list[1].outputs[0].high);
  EXPECT_TRUE(list[1].sources[0].high);
  EXPECT_NE(low.instance.find("x1 s1_a s1_vgnd s1_vnb s1_vpb s1_vpwr s1_y test_inv"), std::string::npos)
      << low.instance;
  EXPECT_NE(low.instance.find("v1_vpwr s1_vpwr 0 DC {vdd}"), std::string::npos) << low.instance;
  EXPECT_NE(low.instance.find("v1_a s1_a 0 DC 0"), std::string::npos) << low.instance;
}

TEST(VerifyDeck, PortWithoutPinThrows) {
  LibCell cell = inverter();
  cell.pins.pop_back();
  Subckt subckt = find_subckt(netlist, "test_inv", "test_inv.spice");
  EXPECT_THROW(make_probe(1, cell, cell.states[0], subckt, "test.lib"), Error);
}

// Two inverter states at two corners
DeckInput sample_input() {
  DeckInput input;
  input.models = "/models/sky130.lib.spice";
  input.lib_entry = "tt";
  input.netlists = {netlist};
  input.probes = probes();
  input.corners = corners();
  input.gmin = 1e-17;
  return input;
}

// Calibrate's device deck is filled by the same builder
TEST(VerifyDeck, FillsEveryTemplateOfTheBuilder) {
  DeckInput input = sample_input();
  for (const char* name : {"verify.sp", "devices.sp"}) {
    std::string file = std::string(OMLEAK_SOURCE_DIR) + "/decks/" + name;
    std::string deck;
    EXPECT_NO_THROW(deck = build_deck(read_text(file), file, input)) << name;
    EXPECT_EQ(deck.find('@'), std::string::npos) << name;
    EXPECT_NE(deck.find("\nsave v("), std::string::npos) << name;
  }
}

TEST(VerifyDeck, FillsTemplate) {
  std::string deck_template = read_text(std::string(OMLEAK_SOURCE_DIR) + "/decks/verify.sp");
  DeckInput input = sample_input();
  std::string deck = build_deck(deck_template, "verify.sp", input);
  EXPECT_EQ(deck.find('@'), std::string::npos);
  EXPECT_EQ(deck.rfind("* ", 0), 0u);
  EXPECT_NE(deck.find(".lib \"/models/sky130.lib.spice\" tt"), std::string::npos);
  EXPECT_NE(deck.find(".param vdd=1.8"), std::string::npos);
  EXPECT_EQ(deck.find("alterparam"), std::string::npos);
  EXPECT_EQ(deck.find("reset"), std::string::npos);
  EXPECT_NE(deck.find("alter v2_vpwr dc=1.6\n"), std::string::npos) << deck;
  EXPECT_EQ(deck.find("alter v2_vgnd"), std::string::npos) << deck;
  EXPECT_NE(deck.find("dc=1.6\noption temp=60\noption gmin=1e-17\ndestroy all\nop\n"
                      "echo omleak corner tt_060C_1v60 $curplot\n"),
            std::string::npos)
      << deck;
  EXPECT_NE(deck.find("print v(s2_a) i(v2_a) v(s2_vgnd) i(v2_vgnd)"), std::string::npos);

  // Every printed vector is saved before the first operating point, and nothing else
  std::set<std::string> saved, printed;
  size_t first_op = deck.find("\nop\n");
  ASSERT_NE(first_op, std::string::npos);
  for (const auto& line : split_lines(deck)) {
    auto words = split_ws(line);
    if (words.empty()) continue;
    if (words[0] == "save") {
      EXPECT_LT(deck.find(line), first_op) << line;
      saved.insert(words.begin() + 1, words.end());
    }
    if (words[0] == "print") printed.insert(words.begin() + 1, words.end());
  }
  EXPECT_FALSE(printed.empty());
  EXPECT_EQ(saved, printed);

  EXPECT_THROW(build_deck("* title\n@MODELS@\n", "short.sp", input), Error);
  EXPECT_THROW(build_deck(".lib \"@MODELS@\" @SECTION@\n@NETLISTS@\n@VDD@\n@INSTANCES@\n@CORNERS@\n",
                          "untitled.sp", input),
               Error);
}

TEST(VerifyLog, GoodLogGivesSumOfSourcePowers) {
  std::vector<std::vector<double>> powers = read_case("good_log.txt");
  ASSERT_EQ(powers.size(), 2u);
  ASSERT_EQ(powers[0].size(), 2u);

  // Sums of V * -I over the sources, from the numbers in good_log.txt
  double low_25 = 0 * -0.0 + 0 * -1.232078675200e-13 + 0 * -4.163336342344e-17 +
                  1.8 * 4.16333634234e-17 + 1.8 * 1.23207867520e-13;
  double high_25 = 1.8 * 2.11758236814e-22 + 0 * -4.570996359200e-15 + 0 * -1.110223024625e-18 +
                   1.8 * 1.11022302463e-18 + 1.8 * 4.57099635920e-15;
  double low_60 = 1.6 * 2.77555756156e-17 + 1.6 * 9.20127689319e-13;
  double high_60 = 1.6 * 4.23516473627e-22 + 1.6 * 2.22044604925e-18 + 1.6 * 1.61200913729e-13;
  EXPECT_NEAR(powers[0][0], low_25, 1e-27);
  EXPECT_NEAR(powers[0][1], high_25, 1e-27);
  EXPECT_NEAR(powers[1][0], low_60, 1e-27);
  EXPECT_NEAR(powers[1][1], high_60, 1e-27);
  EXPECT_GT(powers[0][0], 200e-15);
}

TEST(VerifyLog, StalePlotThrows) {
  std::string error = error_of("stale_plot_log.txt");
  EXPECT_NE(error.find("stale_plot_log.txt:48:"), std::string::npos) << error;
  EXPECT_NE(error.find("fresh op plot"), std::string::npos) << error;
}

TEST(VerifyLog, NanThrows) {
  std::string error = error_of("nan_log.txt");
  EXPECT_NE(error.find("nan_log.txt:69:"), std::string::npos) << error;
}

TEST(VerifyLog, MissingVectorThrows) {
  std::string error = error_of("missing_vector_log.txt");
  EXPECT_NE(error.find("missing_vector_log.txt:"), std::string::npos) << error;
  EXPECT_NE(error.find("i(v1_vpb)"), std::string::npos) << error;
}

TEST(VerifyLog, OutputAtMidRailThrows) {
  std::string error = error_of("midrail_log.txt");
  EXPECT_NE(error.find("midrail_log.txt:70:"), std::string::npos) << error;
  EXPECT_NE(error.find("output Y"), std::string::npos) << error;
}

TEST(VerifyLog, MissingCornerAndErrorLineThrow) {
  std::string text = read_text(cases + "good_log.txt");
  std::string first = text.substr(0, text.find("Reset re-loads circuit", text.find("omleak corner")));
  EXPECT_THROW(read_log(first, "cut.log", corners(), probes()), Error);

  std::string with_error = text;
  with_error.insert(with_error.find("v(s1_y)"), "Error: no such vector v(s1_x)\n");
  EXPECT_THROW(read_log(with_error, "error.log", corners(), probes()), Error);

  std::vector<CornerRun> swapped = {corners()[1], corners()[0]};
  EXPECT_THROW(read_log(text, "order.log", swapped, probes()), Error);
}

// An op that ngspice could not solve still leaves a plot named op1, so its notes must fail the run
TEST(VerifyLog, FailedDcSolutionThrows) {
  std::string text = read_text(cases + "good_log.txt");
  for (const char* note : {"Note: Transient op started\n", "DC solution failed -\n",
                           "doAnalyses: OP:  Timestep too small; cause unrecorded.\n", "op simulation(s) aborted\n"}) {
    std::string failed = text;
    failed.insert(failed.find("omleak corner tt_060C_1v60"), note);
    std::string error;
    try {
      read_log(failed, "failed.log", corners(), probes());
    } catch (const Error& caught) {
      error = caught.what();
    }
    EXPECT_NE(error.find("failed.log:48:"), std::string::npos) << note << error;
    EXPECT_NE(error.find("no DC solution"), std::string::npos) << note << error;
  }
}

TEST(VerifyLog, SupplyAtWrongVoltageThrows) {
  std::string text = read_text(cases + "good_log.txt");
  size_t at = text.find("v(s1_vpwr) = 1.600000000000e+00");
  text.replace(at, 31, "v(s1_vpwr) = 1.800000000000e+00");
  EXPECT_THROW(read_log(text, "stale_vdd.log", corners(), probes()), Error);
}

TEST(VerifyLog, AnalysisTemperatureMustMatchCorner) {
  std::string text = read_text(cases + "good_log.txt");
  std::string wrong = text;
  size_t at = wrong.find("TEMP = 60.000000");
  wrong.replace(at, 16, "TEMP = 27.000000");
  std::string error;
  try {
    read_log(wrong, "wrong_temp.log", corners(), probes());
  } catch (const Error& caught) {
    error = caught.what();
  }
  EXPECT_NE(error.find("wrong_temp.log:43:"), std::string::npos) << error;

  std::string missing = text;
  at = missing.find("Doing analysis at TEMP = 25");
  missing.erase(at, missing.find('\n', at) + 1 - at);
  EXPECT_THROW(read_log(missing, "no_temp.log", corners(), probes()), Error);
}
