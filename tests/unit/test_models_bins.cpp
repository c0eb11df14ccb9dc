// Model copies cut to deck sizes
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <set>
#include <string>
#include <sys/wait.h>
#include <unistd.h>
#include <vector>

#include <fmt/format.h>

#include "cli_run.h"
#include "models/bins.h"
#include "util/error.h"
#include "util/files.h"
#include "util/process.h"
#include "util/spice.h"

using namespace omleak;

namespace {

const fs::path source = OMLEAK_SOURCE_DIR;
const fs::path model_cases = source / "tests" / "cases" / "models";
const fs::path toy_lib = model_cases / "toy.lib.spice";

// ctest runs every test in a process of its own, so each gets its own folder
fs::path models_work() {
  std::string name = ::testing::UnitTest::GetInstance()->current_test_info()->name();
  fs::path folder = fs::path(OMLEAK_BINARY_DIR) / "models_work" / (name + "-" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

DeviceSize size_of(const std::string& device, double l, double w, int nf = 1) {
  DeviceSize size;
  size.device = device;
  size.l = l;
  size.w = w;
  size.nf = nf;
  size.where = "cell toy_cell (toy.spice:1)";
  return size;
}

const ModelCard& card_named(const ModelLibrary& models, const std::string& device, const std::string& name) {
  const DeviceModel* model = models.device(device);
  if (!model) throw Error("no device " + device);
  for (const auto& card : model->cards)
    if (card.name == name) return card;
  throw Error("no card " + name + " in " + device);
}

// Names of the cards of a device that hold the size
std::set<std::string> holding(const ModelLibrary& models, const DeviceSize& size) {
  std::set<std::string> names;
  for (const auto& card : models.device(size.device)->cards)
    if (card_holds(card, size, models.scale)) names.insert(card.name);
  return names;
}

std::set<std::string> card_names(const DeviceModel& device) {
  std::set<std::string> names;
  for (const auto& card : device.cards) names.insert(card.name);
  return names;
}

std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

std::string joined(const std::vector<std::string>& lines) {
  std::string text;
  for (const auto& line : lines) text += line + "\n";
  return text;
}

std::string kit_path(const std::string& relative) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw Error("PDK_ROOT is not set; the kit tests need the sky130 kit");
  return std::string(root) + "/" + relative;
}

const std::string kit_lib_name = "sky130A/libs.tech/combined/sky130.lib.spice";
const std::string kit_cells_name = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";

// Count the .model lines of a device subcircuit in the shipped text
size_t count_cards(const fs::path& file, const std::string& device) {
  size_t count = 0;
  bool inside = false;
  for (const auto& line : split_lines(read_text(file))) {
    std::vector<std::string> words = split_ws(line);
    if (words.empty()) continue;
    if (words[0] == ".subckt" && words.size() > 1) inside = words[1] == device;
    else if (words[0] == ".ends") inside = false;
    else if (inside && words[0] == ".model") ++count;
  }
  return count;
}

}  // namespace

// Card ranges

TEST(ModelCardHolds, SizesJustInsideEveryEdgeHold) {
  ModelLibrary models = read_models(toy_lib);
  const ModelCard& card = card_named(models, "toy_nfet", "nch_model.1");
  for (double l : {0.15, 0.15 * 1.001, 0.5 * 0.999, 0.5})
    EXPECT_TRUE(card_holds(card, size_of("toy_nfet", l, 0.65), models.scale)) << "L " << l;
  for (double w : {0.42, 0.42 * 1.001, 1.0 * 0.999, 1.0})
    EXPECT_TRUE(card_holds(card, size_of("toy_nfet", 0.3, w), models.scale)) << "W " << w;
}

TEST(ModelCardHolds, SizesJustOutsideEveryEdgeMiss) {
  ModelLibrary models = read_models(toy_lib);
  const ModelCard& card = card_named(models, "toy_nfet", "nch_model.1");
  for (double l : {0.15 * 0.999, 0.5 * 1.001})
    EXPECT_FALSE(card_holds(card, size_of("toy_nfet", l, 0.65), models.scale)) << "L " << l;
  for (double w : {0.42 * 0.999, 1.0 * 1.001})
    EXPECT_FALSE(card_holds(card, size_of("toy_nfet", 0.3, w), models.scale)) << "W " << w;
}

TEST(ModelCardHolds, SharedEdgeKeepsBothNeighbours) {
  ModelLibrary models = read_models(toy_lib);
  using Names = std::set<std::string>;
  EXPECT_EQ(holding(models, size_of("toy_nfet", 0.5, 0.65)), (Names{"nch_model.1", "nch_model.2"}));
  EXPECT_EQ(holding(models, size_of("toy_nfet", 0.15, 1.0)), (Names{"nch_model.1", "nch_model.3"}));
  EXPECT_EQ(holding(models, size_of("toy_nfet", 0.5, 1.0)),
            (Names{"nch_model.1", "nch_model.2", "nch_model.3", "nch_model.4"}));
  EXPECT_EQ(holding(models, size_of("toy_pfet", 1.0, 2.0)), (Names{"pch_model.1", "pch_model.2"}));
}

TEST(ModelCardHolds, FingerWidthPlacesAWideDevice) {
  // W = 8 um lies above every bin, W/nf = 2 um only in nch_model.3
  ModelLibrary models = read_models(toy_lib);
  EXPECT_EQ(holding(models, size_of("toy_nfet", 0.15, 8.0, 4)), (std::set<std::string>{"nch_model.3"}));
  EXPECT_TRUE(holding(models, size_of("toy_nfet", 0.15, 8.0, 1)).empty());
}

// Copies of the toy library

TEST(ModelCut, KeepsExactlyTheCardsThatHoldTheSizes) {
  fs::path work = models_work();
  ModelLibrary models = read_models(toy_lib);
  std::vector<DeviceSize> sizes = {size_of("toy_nfet", 0.15, 0.65), size_of("toy_nfet", 0.5, 2.0),
                                   size_of("toy_pfet", 0.15, 1.0)};
  ModelCopy copy = cut_models(models, sizes, work);
  ASSERT_TRUE(copy.cut) << copy.note;
  EXPECT_TRUE(copy.problems.empty());
  EXPECT_EQ(copy.lib("tt").parent_path().parent_path().parent_path(), work);
  using Kept = std::map<std::string, std::pair<size_t, size_t>>;
  EXPECT_EQ(copy.kept, (Kept{{"toy_nfet", {3, 4}}, {"toy_pfet", {1, 2}}}));

  // Read the copy back
  ModelLibrary cut = read_models(copy.lib("tt"));
  ASSERT_EQ(cut.files.size(), 1u);
  EXPECT_EQ(cut.files[0].file, copy.lib("tt").parent_path().parent_path() / "continuous" / "fets.spice");
  EXPECT_EQ(card_names(*cut.device("toy_nfet")), (std::set<std::string>{"nch_model.1", "nch_model.3", "nch_model.4"}));
  EXPECT_EQ(card_names(*cut.device("toy_pfet")), (std::set<std::string>{"pch_model.1"}));
  EXPECT_EQ(cut.scale, models.scale);
}

TEST(ModelCut, SectionLibsRepeatTheShippedEntriesWithAbsoluteIncludes) {
  fs::path work = models_work();
  ModelLibrary models = read_models(toy_lib);
  ModelCopy copy = cut_models(models, {size_of("toy_nfet", 0.15, 0.65)}, work);
  ASSERT_TRUE(copy.cut) << copy.note;
  fs::path place = copy.lib("tt").parent_path().parent_path();
  EXPECT_EQ(copy.lib("ss").parent_path().parent_path(), place);
  EXPECT_EQ(copy.sections.size(), 2u);

  // Each section's file holds its entry alone, line for line but for the include paths
  std::vector<std::string> shipped = split_lines(read_text(toy_lib));
  size_t includes = 0;
  for (const std::string section : {"tt", "ss"}) {
    auto first = std::find(shipped.begin(), shipped.end(), ".lib " + section);
    auto last = std::find(first, shipped.end(), ".endl " + section);
    ASSERT_NE(last, shipped.end());
    std::vector<std::string> entry(first, last + 1);
    std::vector<std::string> lines = split_lines(read_text(copy.lib(section)));
    ASSERT_EQ(lines.size(), entry.size()) << section;
    for (size_t i = 0; i < lines.size(); ++i) {
      std::vector<std::string> words = split_ws(entry[i]);
      if (words.empty() || words[0] != ".include") {
        EXPECT_EQ(lines[i], entry[i]) << section << " line " << i + 1;
        continue;
      }
      ++includes;
      fs::path file = words[1] == "continuous/fets.spice" ? fs::absolute(place / words[1])
                                                         : (model_cases / words[1]).lexically_normal();
      EXPECT_EQ(lines[i], ".include \"" + file.string() + "\"") << section << " line " << i + 1;
      EXPECT_TRUE(fs::is_regular_file(file)) << file;
    }
  }
  EXPECT_EQ(includes, 6u);
  EXPECT_TRUE(fs::is_regular_file(place / "continuous" / "fets.spice"));
  EXPECT_FALSE(fs::exists(place / "continuous" / "global.spice"));
}

TEST(ModelCut, SameSizesInAnotherOrderShareOneFolder) {
  fs::path work = models_work();
  ModelLibrary models = read_models(toy_lib);
  std::vector<DeviceSize> sizes = {size_of("toy_nfet", 0.15, 0.65), size_of("toy_pfet", 0.15, 1.0),
                                   size_of("toy_nfet", 0.5, 2.0)};
  ModelCopy first = cut_models(models, sizes, work);
  std::reverse(sizes.begin(), sizes.end());
  sizes.push_back(sizes.front());
  ModelCopy second = cut_models(models, sizes, work);
  EXPECT_EQ(first.lib("tt"), second.lib("tt"));
  EXPECT_EQ(first.fingerprint, second.fingerprint);
  EXPECT_EQ(std::distance(fs::directory_iterator(work), fs::directory_iterator()), 1);
}

TEST(ModelCut, OtherSizesWriteAnotherCopy) {
  // A length that keeps the same single card still gets a copy of its own
  fs::path work = models_work();
  ModelLibrary models = read_models(toy_lib);
  ModelCopy first = cut_models(models, {size_of("toy_nfet", 0.15, 0.65)}, work);
  ModelCopy near = cut_models(models, {size_of("toy_nfet", 0.16, 0.65)}, work);
  ModelCopy longer = cut_models(models, {size_of("toy_nfet", 1.0, 0.65)}, work);
  EXPECT_NE(first.lib("tt").parent_path(), near.lib("tt").parent_path());
  EXPECT_NE(first.lib("tt").parent_path(), longer.lib("tt").parent_path());
  EXPECT_NE(near.lib("tt").parent_path(), longer.lib("tt").parent_path());
  EXPECT_EQ(std::distance(fs::directory_iterator(work), fs::directory_iterator()), 3);

  // Check that each copy still holds its own cards
  EXPECT_EQ(card_names(*read_models(first.lib("tt")).device("toy_nfet")), (std::set<std::string>{"nch_model.1"}));
  EXPECT_EQ(card_names(*read_models(near.lib("tt")).device("toy_nfet")), (std::set<std::string>{"nch_model.1"}));
  EXPECT_EQ(card_names(*read_models(longer.lib("tt")).device("toy_nfet")),
            (std::set<std::string>{"nch_model.2"}));
}

TEST(ModelCut, SizeOutsideEveryCardThrowsNamingCellDeviceAndSize) {
  fs::path work = models_work();
  ModelLibrary models = read_models(toy_lib);
  std::string error = error_of([&] { cut_models(models, {size_of("toy_nfet", 2.0 * 1.001, 0.65)}, work); });
  EXPECT_NE(error.find("cell toy_cell"), std::string::npos) << error;
  EXPECT_NE(error.find("toy_nfet"), std::string::npos) << error;
  EXPECT_NE(error.find("L 2.002 W 0.65"), std::string::npos) << error;

  ModelCopy copy = cut_models(models, {size_of("toy_nfet", 2.0 * 0.999, 0.65)}, work);
  EXPECT_TRUE(copy.cut) << copy.note;
  EXPECT_EQ(copy.kept.at("toy_nfet").first, 1u);
}

// Models loaded as shipped

TEST(ModelShipped, CardWithoutLminLoadsAsShipped) {
  fs::path work = models_work();
  ModelLibrary models = read_models(model_cases / "no_lmin.lib.spice");
  ModelCopy copy = cut_models(models, {size_of("toy_nfet", 0.15, 0.65)}, work);
  EXPECT_FALSE(copy.cut);
  EXPECT_NE(copy.note.find("nch_model.2"), std::string::npos) << copy.note;
  EXPECT_NE(copy.note.find("lmin"), std::string::npos) << copy.note;
  EXPECT_EQ(copy.lib("tt"), fs::absolute(model_cases / "no_lmin.lib.spice"));
  EXPECT_TRUE(fs::is_empty(work));
}

TEST(ModelShipped, CardContinuedAcrossACommentLoadsAsShipped) {
  fs::path work = models_work();
  ModelLibrary models = read_models(model_cases / "comment.lib.spice");
  ModelCopy copy = cut_models(models, {size_of("toy_nfet", 0.15, 0.65)}, work);
  EXPECT_FALSE(copy.cut);
  EXPECT_NE(copy.note.find("line 10 continues a card across a comment"), std::string::npos) << copy.note;
  EXPECT_EQ(copy.lib("tt"), fs::absolute(model_cases / "comment.lib.spice"));
  EXPECT_TRUE(fs::is_empty(work));
}

TEST(ModelShipped, LibWithoutDeviceFileLoadsAsShipped) {
  fs::path work = models_work();
  ModelLibrary models = read_models(model_cases / "no_devices.lib.spice");
  EXPECT_TRUE(models.files.empty());
  ModelCopy copy = cut_models(models, {}, work);
  EXPECT_FALSE(copy.cut);
  EXPECT_NE(copy.note.find("holds device subcircuits"), std::string::npos) << copy.note;
  EXPECT_EQ(copy.lib("tt"), fs::absolute(model_cases / "no_devices.lib.spice"));
  EXPECT_TRUE(fs::is_empty(work));
}

// Card check of a device file's copy

class ModelCardCheck : public ::testing::Test {
 protected:
  void SetUp() override {
    models_ = read_models(toy_lib);
    ASSERT_EQ(models_.files.size(), 1u);
    lines_ = models_.files[0].lines;
  }

  const DeviceFile& shipped() const { return models_.files[0]; }
  const ModelCard& card(const std::string& name) const {
    return card_named(models_, name.rfind("nch", 0) == 0 ? "toy_nfet" : "toy_pfet", name);
  }

  // Number of the first shipped line from `from` on that holds the text
  size_t line_holding(const std::string& text, size_t from = 0) const {
    for (size_t i = from; i < lines_.size(); ++i)
      if (lines_[i].find(text) != std::string::npos) return i;
    throw Error("no line holds " + text);
  }

  ModelLibrary models_;
  std::vector<std::string> lines_;
};

TEST_F(ModelCardCheck, EqualCopyPasses) {
  EXPECT_TRUE(check_cards(shipped(), read_text(shipped().file)).empty());
}

TEST_F(ModelCardCheck, DroppedVth0LineNamesCardAndLine) {
  size_t vth0 = line_holding("vth0", card("nch_model.3").first);
  ASSERT_LT(vth0, card("nch_model.3").last);
  lines_.erase(lines_.begin() + static_cast<long>(vth0));
  std::vector<std::string> problems = check_cards(shipped(), joined(lines_));
  ASSERT_EQ(problems.size(), 1u);
  EXPECT_NE(problems[0].find("card nch_model.3"), std::string::npos) << problems[0];
  EXPECT_NE(problems[0].find(fmt::format("line {} \"+ vth0 = {{0.4856+toy_vth_shift}}\"", vth0 + 1)),
            std::string::npos)
      << problems[0];
}

TEST_F(ModelCardCheck, ChangedPlainLineIsNamed) {
  size_t param = line_holding(".param", line_holding(".subckt  toy_pfet"));
  lines_[param] = ".param  l = 1 w = 2 nf = 1";
  std::vector<std::string> problems = check_cards(shipped(), joined(lines_));
  ASSERT_EQ(problems.size(), 1u);
  EXPECT_NE(problems[0].find(fmt::format("line {} \".param  l = 1 w = 1 nf = 1\"", param + 1)), std::string::npos)
      << problems[0];
  EXPECT_NE(problems[0].find("w = 2"), std::string::npos) << problems[0];
}

TEST_F(ModelCardCheck, ExtraLineAtTheEndIsReported) {
  lines_.push_back("* one more line");
  std::vector<std::string> problems = check_cards(shipped(), joined(lines_));
  ASSERT_EQ(problems.size(), 1u);
  EXPECT_NE(problems[0].find("1 more lines"), std::string::npos) << problems[0];
}

TEST_F(ModelCardCheck, LeavingOutWholeCardsPasses) {
  std::vector<bool> drop(lines_.size(), false);
  for (const char* name : {"nch_model.2", "nch_model.3", "pch_model.1"})
    for (size_t i = card(name).first; i < card(name).last; ++i) drop[i] = true;
  std::vector<std::string> kept;
  for (size_t i = 0; i < lines_.size(); ++i)
    if (!drop[i]) kept.push_back(lines_[i]);
  EXPECT_TRUE(check_cards(shipped(), joined(kept)).empty());
}

// Sizes of a deck

TEST(ModelSizes, WalksIncludedSubcircuitsTwoDeep) {
  ModelLibrary models = read_models(toy_lib);
  const std::string deck =
      "* toy deck\n"
      ".include \"deck/pair.spice\"\n"
      ".subckt toy_buffer a y vgnd vpwr\n"
      "xpair a y vgnd vpwr toy_pair\n"
      ".ends\n"
      "xtop in out 0 vdd toy_buffer\n"
      "xwide in out2 0 vdd toy_nfet w=2 l=0.5 nf=2\n"
      "xtap in nokit_tap\n"
      ".end\n";
  std::vector<DeviceSize> sizes = deck_sizes(models, deck, "deck.sp", model_cases);
  ASSERT_EQ(sizes.size(), 5u);
  for (size_t i = 0; i < 4; ++i) {
    bool nfet = i % 2 == 0;
    EXPECT_EQ(sizes[i].device, nfet ? "toy_nfet" : "toy_pfet");
    EXPECT_NEAR(sizes[i].l, 0.15, 1e-12);
    EXPECT_NEAR(sizes[i].w, nfet ? 0.65 : 1.0, 1e-12);
    EXPECT_EQ(sizes[i].nf, 1);
    std::string where = fmt::format("cell toy_inv ({}:{})", (model_cases / "deck" / "inv.spice").string(), nfet ? 3 : 4);
    EXPECT_EQ(sizes[i].where, where);
  }
  EXPECT_EQ(sizes[4].device, "toy_nfet");
  EXPECT_EQ(sizes[4].nf, 2);
  EXPECT_EQ(sizes[4].where, "deck instance xwide (deck.sp:7)");
}

TEST(ModelSizes, NetlistSizesReadKitStyleSizes) {
  ModelLibrary models = read_models(toy_lib);
  std::vector<DeviceSize> sizes = netlist_sizes(models, {model_cases / "deck" / "inv.spice"}, {"toy_inv"});
  ASSERT_EQ(sizes.size(), 2u);
  EXPECT_EQ(sizes[1].device, "toy_pfet");
  EXPECT_NEAR(sizes[1].w, 1.0, 1e-12);
  EXPECT_NEAR(sizes[1].l, 0.15, 1e-12);
  EXPECT_NE(error_of([&] { netlist_sizes(models, {model_cases / "deck" / "inv.spice"}, {"nokit_inv"}); })
                .find("nokit_inv"),
            std::string::npos);
}

TEST(ModelSizes, UnreadableSizesThrowWithFileAndLine) {
  ModelLibrary models = read_models(toy_lib);
  struct Refusal {
    std::string instance, message;
  };
  const std::vector<Refusal> refusals = {
      {"xbad a y 0 0 toy_nfet w={wp} l=0.15", "w \"{wp}\" of toy_nfet is no positive number"},
      {"xbad a y 0 0 toy_nfet w=0.65", "toy_nfet gives no l and w"},
      {"xbad a y 0 0 toy_nfet w=0.65 l=0.15 nf=1.5", "nf 1.5 of toy_nfet is no whole number"}};
  for (const auto& refusal : refusals) {
    std::printf("[ models   ] refusing %s\n", refusal.instance.c_str());
    std::string deck = "* refusal\n.subckt toy_bad a y\n" + refusal.instance + "\n.ends\nxtop a y toy_bad\n";
    std::string error = error_of([&] { deck_sizes(models, deck, "refusal.sp", model_cases); });
    EXPECT_NE(error.find("refusal.sp:3: xbad: "), std::string::npos) << error;
    EXPECT_NE(error.find(refusal.message), std::string::npos) << error;
  }
}

TEST(ModelSizes, SubcircuitThatInstantiatesItselfThrows) {
  ModelLibrary models = read_models(toy_lib);
  std::string deck = "* loop\n.subckt toy_loop a\nxinner a toy_loop\n.ends\nxtop a toy_loop\n";
  std::string error = error_of([&] { deck_sizes(models, deck, "loop.sp", model_cases); });
  EXPECT_NE(error.find("loop.sp:3: subcircuit toy_loop instantiates itself"), std::string::npos) << error;
}

// Reading the models

TEST(ModelRead, MissingLibThrowsNamingIt) {
  std::string error = error_of([] { read_models(model_cases / "nokit.lib.spice"); });
  EXPECT_NE(error.find("nokit.lib.spice"), std::string::npos) << error;
  EXPECT_NE(error.find("not found"), std::string::npos) << error;
}

TEST(ModelRead, MissingIncludeThrowsNamingIt) {
  std::string error = error_of([] { read_models(model_cases / "missing_include.lib.spice"); });
  EXPECT_NE(error.find("missing_include.lib.spice:4"), std::string::npos) << error;
  EXPECT_NE(error.find((model_cases / "continuous" / "absent.spice").string()), std::string::npos) << error;
}

TEST(ModelRead, TwoScalesLoadAsShipped) {
  fs::path work = models_work();
  ModelLibrary models = read_models(model_cases / "two_scales.lib.spice");
  ModelCopy copy = cut_models(models, {size_of("toy_nfet", 0.15, 0.65)}, work);
  EXPECT_FALSE(copy.cut);
  EXPECT_NE(copy.note.find("a second scale 2e-06 differs from 1e-06"), std::string::npos) << copy.note;
  EXPECT_EQ(copy.lib("tt"), fs::absolute(model_cases / "two_scales.lib.spice"));
}

TEST(ModelRead, ScaleOfOneThenMicronsLoadsAsShipped) {
  fs::path work = models_work();
  ModelLibrary models = read_models(model_cases / "scale_one.lib.spice");
  ModelCopy copy = cut_models(models, {size_of("toy_nfet", 0.15, 0.65)}, work);
  EXPECT_FALSE(copy.cut);
  EXPECT_NE(copy.note.find("a second scale 1e-06 differs from 1"), std::string::npos) << copy.note;
}

TEST(ModelRead, UpperCaseKeywordsAreCut) {
  fs::path work = models_work();
  ModelLibrary models = read_models(model_cases / "upper.lib.spice");
  ASSERT_TRUE(models.problem.empty()) << models.problem;
  ASSERT_NE(models.device("toy_nfet"), nullptr);
  ModelCopy copy = cut_models(models, {size_of("toy_nfet", 0.15, 0.65)}, work);
  ASSERT_TRUE(copy.cut) << copy.note;
  EXPECT_EQ(copy.kept.at("toy_nfet").first, 1u);
}

TEST(ModelSizes, ParamsKeywordIsNoSubcircuitName) {
  ModelLibrary models = read_models(toy_lib);
  std::vector<DeviceSize> sizes =
      deck_sizes(models, "* toy deck\nxone d g s b toy_nfet params: w=0.65 l=0.15\n.end\n", "deck.sp", model_cases);
  ASSERT_EQ(sizes.size(), 1u);
  EXPECT_EQ(sizes[0].device, "toy_nfet");
  EXPECT_NEAR(sizes[0].w, 0.65, 1e-12);
}

// The sky130 kit

TEST(ModelKit, KitDevicesHoldEveryCardOfTheDeviceFile) {
  ModelLibrary models = read_models(kit_path(kit_lib_name));
  EXPECT_TRUE(models.problem.empty()) << models.problem;
  EXPECT_NEAR(models.scale, 1e-6, 1e-18);
  fs::path fets = fs::path(kit_path(kit_lib_name)).parent_path() / "continuous" / "models_fet.spice";
  for (const char* name : {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}) {
    size_t counted = count_cards(fets, name);
    std::printf("[ models   ] %s: %zu cards in models_fet.spice\n", name, counted);
    EXPECT_GE(counted, 48u);
    const DeviceModel* device = models.device(name);
    ASSERT_NE(device, nullptr) << name;
    EXPECT_EQ(device->cards.size(), counted) << name;
    EXPECT_TRUE(device->problem.empty()) << device->problem;
  }
}

TEST(ModelKit, Nand2CopyKeepsOnlyCardsThatHoldItsSizes) {
  fs::path work = models_work();
  ModelLibrary models = read_models(kit_path(kit_lib_name));
  std::vector<DeviceSize> sizes = netlist_sizes(models, {kit_path(kit_cells_name)}, {"sky130_fd_sc_hd__nand2_1"});
  ASSERT_FALSE(sizes.empty());
  ModelCopy copy = cut_models(models, sizes, work);
  ASSERT_TRUE(copy.cut) << copy.note;
  ModelLibrary cut = read_models(copy.lib("tt"));

  // Compare each device's cards in the copy with the shipped cards that hold its sizes
  std::set<std::string> devices;
  for (const auto& size : sizes) devices.insert(size.device);
  for (const auto& device : devices) {
    std::set<std::string> expected;
    for (const auto& size : sizes)
      if (size.device == device) {
        std::printf("[ models   ] nand2_1 %s L %g W %g nf %d\n", device.c_str(), size.l, size.w, size.nf);
        std::set<std::string> held = holding(models, size);
        expected.insert(held.begin(), held.end());
      }
    std::set<std::string> kept = card_names(*cut.device(device));
    EXPECT_GE(kept.size(), 1u) << device;
    EXPECT_EQ(kept, expected) << device;
    EXPECT_EQ(copy.kept.at(device), std::make_pair(kept.size(), models.device(device)->cards.size())) << device;
  }
}

TEST(ModelKit, CopyPrintsTheSameCurrentsAsTheShippedModels) {
  ASSERT_FALSE(find_program("ngspice").empty()) << "ngspice is not on PATH";
  fs::path work = models_work();
  std::string lib = kit_path(kit_lib_name);
  const std::string devices =
      "xn dn 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
      "xp 0 sp sp sp sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15\n"
      "vdn dn 0 1.8\n"
      "vsp sp 0 1.8\n";
  auto deck = [&](const std::string& models) {
    return "* kit nfet and pfet_01v8_hvt off with 1.8 V across\n.lib \"" + models + "\" tt\n" + devices +
           ".control\nset numdgt=12\noption temp=27\nop\nprint i(vdn) i(vsp)\n"
           "option temp=100\nop\nprint i(vdn) i(vsp)\n.endc\n.end\n";
  };

  // Cut the copy for the deck's own sizes
  ModelLibrary models = read_models(lib);
  ModelCopy copy = cut_models(models, deck_sizes(models, devices, "compare.sp", work), work / "models");
  ASSERT_TRUE(copy.cut) << copy.note;
  EXPECT_EQ(copy.kept.size(), 2u);

  // Run both decks
  std::vector<Job> jobs;
  for (const auto& [name, models_lib] : {std::pair<std::string, std::string>{"shipped", lib},
                                         std::pair<std::string, std::string>{"copy", copy.lib("tt").string()}}) {
    fs::path folder = work / name;
    fs::create_directories(folder);
    write_atomic(folder / "compare.sp", deck(models_lib));
    jobs.push_back({name, ngspice_batch("ngspice", "compare.sp"), folder, folder / "compare.log"});
  }
  std::printf("[ models   ] running ngspice on the shipped models and on the copy\n");
  std::fflush(stdout);
  std::vector<JobResult> results = run_jobs(jobs, 2);

  // Compare the printed currents as text
  std::vector<std::vector<std::string>> printed;
  for (size_t i = 0; i < jobs.size(); ++i) {
    ASSERT_TRUE(results[i].error.empty()) << results[i].error;
    std::vector<std::string> lines;
    for (const auto& line : split_lines(read_text(jobs[i].log)))
      if (line.rfind("i(", 0) == 0) lines.push_back(line);
    printed.push_back(lines);
  }
  ASSERT_EQ(printed[0].size(), 4u) << read_text(jobs[0].log);
  EXPECT_EQ(printed[0], printed[1]);
  for (const auto& line : printed[0]) std::printf("[ models   ] %s\n", line.c_str());
}

// R19 through the command line

TEST(ModelCli, VerifyOfAResizedCellWritesASecondCopy) {
  const char* bin = std::getenv("OMLEAK_BIN");
  ASSERT_TRUE(bin && *bin) << "OMLEAK_BIN is not set; run through ctest or set it to the built omleak";
  fs::path work = models_work();

  auto verify = [&](const fs::path& config, const std::string& report) {
    std::string command = "cd " + shell_quoted(source.string()) + " && exec " + shell_quoted(bin);
    for (const std::string& argument :
         {std::string("--root"), source.string(), std::string("--config"), config.string(), std::string("--out"),
          (work / "out").string(), std::string("-j"), std::string("1"), std::string("verify"),
          (model_cases / "inv_1.lib").string(), std::string("--report"), (work / report).string()})
      command += " " + shell_quoted(argument);
    command += " </dev/null >" + shell_quoted((work / (report + ".out")).string()) + " 2>" +
               shell_quoted((work / (report + ".err")).string());
    std::printf("[ models   ] run: %s\n", command.c_str());
    std::fflush(stdout);
    int status = std::system(command.c_str());
    CliOutcome outcome;
    if (status != -1 && WIFEXITED(status)) {
      outcome.exited = true;
      outcome.code = WEXITSTATUS(status);
    }
    outcome.err = read_text(work / (report + ".err"));
    std::printf("[ models   ] exit %d, stderr: %s\n", outcome.code, outcome.err.c_str());
    return outcome;
  };

  // Verify the kit sizes first, so that their copy exists
  CliOutcome first = verify(model_cases / "verify.toml", "first");
  EXPECT_EQ(first.code, 1) << first.err;
  ASSERT_TRUE(fs::is_directory(work / "out" / "models"));
  EXPECT_EQ(std::distance(fs::directory_iterator(work / "out" / "models"), fs::directory_iterator()), 1);

  // Resize one nfet and verify again
  std::string netlist = read_text(model_cases / "inv_1.spice");
  const std::string kit_nfet = "sky130_fd_pr__nfet_01v8 w=0.65 l=0.15";
  ASSERT_NE(netlist.find(kit_nfet), std::string::npos);
  netlist.replace(netlist.find(kit_nfet), kit_nfet.size(), "sky130_fd_pr__nfet_01v8 w=0.65 l=0.30");
  write_atomic(work / "inv_1_long.spice", netlist);
  std::string config = read_text(model_cases / "verify.toml");
  const std::string view = "extracted = \"tests/cases/models/inv_1.spice\"";
  ASSERT_NE(config.find(view), std::string::npos);
  config.replace(config.find(view), view.size(), "extracted = \"" + (work / "inv_1_long.spice").string() + "\"");
  write_atomic(work / "long.toml", config);

  CliOutcome second = verify(work / "long.toml", "second");
  EXPECT_EQ(second.code, 1) << second.err;

  // Check that the second deck reads the resized view through a copy of its own
  auto models_line = [](const fs::path& deck) {
    for (const auto& line : split_lines(read_text(deck)))
      if (line.rfind(".lib ", 0) == 0) return line;
    return std::string();
  };
  fs::path first_deck = work / "first" / "runs" / "tt" / "verify.sp";
  fs::path second_deck = work / "second" / "runs" / "tt" / "verify.sp";
  EXPECT_NE(read_text(second_deck).find("inv_1_long.spice"), std::string::npos);
  EXPECT_NE(models_line(second_deck).find((work / "out" / "models").string()), std::string::npos);
  EXPECT_NE(models_line(first_deck), models_line(second_deck));
  fs::path log = work / "second" / "runs" / "tt" / "ngspice.log";
  ASSERT_TRUE(fs::is_regular_file(log));
  for (const std::string& text : {second.err, read_text(log)})
    EXPECT_EQ(text.find("could not find a valid modelname"), std::string::npos) << text;
  std::string points = read_text(work / "second" / "points.tsv");
  EXPECT_NE(points.find("\tmiss"), std::string::npos) << points;
  EXPECT_EQ(std::distance(fs::directory_iterator(work / "out" / "models"), fs::directory_iterator()), 2);
}
