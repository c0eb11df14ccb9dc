// Model copies cut to the device sizes of a deck
#include "models/bins.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <iostream>
#include <mutex>
#include <tuple>

#include <fmt/format.h>

#include "util/error.h"
#include "util/files.h"
#include "util/hash.h"
#include "util/spice.h"

namespace omleak {

namespace {

std::mutex write_mutex;

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// Lines exactly as stored, so that a copy can be written back byte for byte
std::vector<std::string> raw_lines(const std::string& text) {
  std::vector<std::string> lines;
  size_t at = 0;
  while (at < text.size()) {
    size_t end = text.find('\n', at);
    if (end == std::string::npos) end = text.size();
    lines.push_back(text.substr(at, end - at));
    at = end + 1;
  }
  return lines;
}

std::string join_lines(const std::vector<std::string>& lines) {
  std::string text;
  for (const auto& line : lines) text += line + "\n";
  return text;
}

std::string first_word(const std::string& line) {
  std::string text = trim(line);
  size_t end = text.find_first_of(" \t");
  return lower(text.substr(0, end));
}

std::string unquote(const std::string& word) {
  if (word.size() >= 2 && (word.front() == '"' || word.front() == '\'') && word.back() == word.front())
    return word.substr(1, word.size() - 2);
  return word;
}

bool continues(const std::string& line) {
  std::string text = trim(line);
  return !text.empty() && text[0] == '+';
}

bool blank_or_comment(const std::string& line) {
  std::string text = trim(line);
  return text.empty() || text[0] == '*';
}

// An include of the .lib: `.include FILE`, `.inc FILE` or `.lib FILE ENTRY`
struct Include {
  size_t line = 0;
  std::string keyword, written, entry;
  fs::path file;
};

std::vector<Include> lib_includes(const std::vector<std::string>& lines, const fs::path& lib) {
  std::vector<Include> includes;
  for (size_t i = 0; i < lines.size(); ++i) {
    std::vector<std::string> words = split_ws(lines[i]);
    if (words.empty()) continue;
    std::string keyword = lower(words[0]);
    bool include = (keyword == ".include" || keyword == ".inc") && words.size() >= 2;
    bool library = keyword == ".lib" && words.size() >= 3;
    if (!include && !library) continue;
    Include entry{i, words[0], words[1], library ? words[2] : "", {}};
    fs::path path = unquote(words[1]);
    entry.file = path.is_absolute() ? path : lib.parent_path() / path;
    includes.push_back(entry);
  }
  return includes;
}

// Device subcircuits with their binned cards
std::map<std::string, DeviceModel> parse_devices(const std::vector<std::string>& lines) {
  std::map<std::string, DeviceModel> devices;
  DeviceModel current;
  bool inside = false;
  for (size_t i = 0; i < lines.size(); ++i) {
    std::string word = first_word(lines[i]);
    if (word == ".subckt") {
      std::vector<std::string> words = split_ws(lines[i]);
      current = DeviceModel{};
      current.name = words.size() > 1 ? lower(words[1]) : "";
      current.first = i;
      inside = true;
      continue;
    }
    if (!inside) continue;
    if (word == ".ends") {
      current.last = i;
      if (!current.cards.empty()) devices[current.name] = current;
      inside = false;
      continue;
    }
    if (word != ".model") continue;

    // Take the card and its continuation lines
    ModelCard card;
    card.first = i;
    size_t end = i + 1;
    while (end < lines.size() && continues(lines[end])) ++end;
    card.last = end;
    std::string text;
    for (size_t k = i; k < end; ++k) {
      std::string line = trim(lines[k]);
      text += " " + (line[0] == '+' ? line.substr(1) : line);
    }
    std::vector<std::string> words = statement_words(text);
    card.name = words.size() > 1 ? lower(words[1]) : "";
    card.type = words.size() > 2 ? lower(words[2]) : "";
    std::map<std::string, double*> ranges = {
        {"lmin", &card.lmin}, {"lmax", &card.lmax}, {"wmin", &card.wmin}, {"wmax", &card.wmax}};
    std::set<std::string> found;
    for (const auto& entry : words) {
      size_t equals = entry.find('=');
      if (equals == std::string::npos) continue;
      auto range = ranges.find(lower(entry.substr(0, equals)));
      if (range == ranges.end()) continue;
      if (!spice_value(entry.substr(equals + 1), *range->second)) break;
      found.insert(range->first);
    }
    if (found.size() != ranges.size() && current.problem.empty())
      current.problem = fmt::format("card {} at line {} gives no numeric lmin, lmax, wmin and wmax", card.name, i + 1);

    // A continuation after a comment would join the previous statement once the card is left out
    size_t next = end;
    while (next < lines.size() && blank_or_comment(lines[next])) ++next;
    if (next < lines.size() && next > end && continues(lines[next]) && current.problem.empty())
      current.problem = fmt::format("line {} continues a card across a comment", next + 1);
    current.cards.push_back(card);
    i = end - 1;
  }
  return devices;
}

bool within(double value, double low, double high) {
  const double slack = 1e-9;
  return value >= low * (1 - slack) && value <= high * (1 + slack);
}

std::string size_text(const DeviceSize& size) {
  return fmt::format("{} at L {:g} W {:g} nf {}", size.device, size.l, size.w, size.nf);
}

// Scale of the models' .option scale, from the files the .lib includes
void read_scale(ModelLibrary& models, bool& scale_set, const std::string& text, const std::string& name) {
  for (const auto& statement : text_statements(text, name)) {
    std::vector<std::string> words = statement_words(statement.text);
    if (words.empty() || (lower(words[0]) != ".option" && lower(words[0]) != ".options")) continue;
    for (const auto& word : words) {
      if (lower(word.substr(0, 6)) != "scale=") continue;
      double value = 0;
      if (!spice_value(word.substr(6), value) || value <= 0) {
        models.problem = fmt::format("{}:{}: scale \"{}\" is no positive number", name, statement.line, word);
        continue;
      }
      if (scale_set && std::abs(value - models.scale) > 1e-12 * models.scale)
        models.problem = fmt::format("{}:{}: a second scale {:g} differs from {:g}", name, statement.line, value,
                                     models.scale);
      models.scale = value;
      scale_set = true;
    }
  }
}

struct Segment {
  bool card = false;
  std::string name;
  size_t first = 0, last = 0;
};

// The file as plain lines and whole cards, in order
std::vector<Segment> segments(const std::vector<std::string>& lines, const std::map<std::string, DeviceModel>& devices) {
  std::vector<const ModelCard*> cards;
  for (const auto& [name, device] : devices)
    for (const auto& card : device.cards) cards.push_back(&card);
  std::sort(cards.begin(), cards.end(), [](const ModelCard* a, const ModelCard* b) { return a->first < b->first; });
  std::vector<Segment> out;
  size_t next = 0;
  for (size_t i = 0; i < lines.size();) {
    if (next < cards.size() && cards[next]->first == i) {
      out.push_back({true, cards[next]->name, i, cards[next]->last});
      i = cards[next]->last;
      ++next;
      continue;
    }
    out.push_back({false, "", i, i + 1});
    ++i;
  }
  return out;
}

std::string instance_where(const std::string& cell, const std::string& instance, const std::string& file, int line) {
  if (cell.empty()) return fmt::format("deck instance {} ({}:{})", instance, file, line);
  return fmt::format("cell {} ({}:{})", cell, file, line);
}

// Subcircuits and top-level instances of a deck and the files it includes
struct DeckText {
  struct Body {
    std::string name, file;
    std::vector<Statement> statements;
  };
  std::map<std::string, Body> subckts;
  std::vector<std::pair<std::string, Statement>> top;   // file, statement
  std::set<fs::path> read;

  void add(const std::string& text, const std::string& name, const fs::path& folder, bool top_level) {
    Body* body = nullptr;
    for (const auto& statement : text_statements(text, name)) {
      std::vector<std::string> words = split_ws(statement.text);
      std::string keyword = lower(words[0]);
      if (keyword == ".subckt" && words.size() > 1) {
        body = &subckts[lower(words[1])];
        *body = Body{words[1], name, {}};
      } else if (keyword == ".ends") {
        body = nullptr;
      } else if (body) {
        body->statements.push_back(statement);
      } else if ((keyword == ".include" || keyword == ".inc") && words.size() > 1) {
        fs::path file = unquote(words[1]);
        if (file.is_relative()) file = folder / file;
        if (!read.insert(fs::absolute(file)).second) continue;
        if (!fs::is_regular_file(file)) fail_at(name, statement.line, "included file not found: " + file.string());
        add(read_text(file), file.string(), file.parent_path(), false);
      } else if (top_level && (keyword[0] == 'x')) {
        top.push_back({name, statement});
      }
    }
  }
};

void walk_body(const ModelLibrary& models, const DeckText& deck, const std::string& name,
               std::vector<std::string>& path, std::vector<DeviceSize>& sizes);

void walk(const ModelLibrary& models, const DeckText& deck, const std::string& file, const Statement& statement,
          const std::string& cell, std::vector<std::string>& path, std::vector<DeviceSize>& sizes) {
  std::vector<std::string> words = statement_words(statement.text);
  size_t positional = 0;
  while (positional < words.size() && words[positional].find('=') == std::string::npos &&
         lower(words[positional]) != "params:")
    ++positional;
  if (positional < 2) return;
  std::string target = lower(words[positional - 1]);

  if (models.device(target)) {
    DeviceSize size;
    size.device = target;
    size.where = instance_where(cell, words[0], file, statement.line);
    bool has_l = false, has_w = false;
    for (size_t k = positional; k < words.size(); ++k) {
      size_t equals = words[k].find('=');
      std::string key = lower(words[k].substr(0, equals));
      std::string value = words[k].substr(equals + 1);
      double number = 0;
      if (key != "l" && key != "w" && key != "nf") continue;
      if (!spice_value(value, number) || number <= 0)
        fail_at(file, statement.line, fmt::format("{}: {} \"{}\" of {} is no positive number, so no model bin can "
                                                  "be chosen for it", words[0], key, value, target));
      if (key == "l") size.l = number, has_l = true;
      if (key == "w") size.w = number, has_w = true;
      if (key == "nf") {
        size.nf = static_cast<int>(std::lround(number));
        if (std::abs(number - size.nf) > 1e-9)
          fail_at(file, statement.line, fmt::format("{}: nf {} of {} is no whole number", words[0], value, target));
      }
    }
    if (!has_l || !has_w)
      fail_at(file, statement.line, fmt::format("{}: {} gives no l and w, so no model bin can be chosen for it",
                                                words[0], target));
    sizes.push_back(size);
    return;
  }

  // Walk into a subcircuit of the deck, once along each path
  if (std::find(path.begin(), path.end(), target) != path.end())
    fail_at(file, statement.line, "subcircuit " + target + " instantiates itself");
  walk_body(models, deck, target, path, sizes);
}

void walk_body(const ModelLibrary& models, const DeckText& deck, const std::string& name,
               std::vector<std::string>& path, std::vector<DeviceSize>& sizes) {
  auto body = deck.subckts.find(name);
  if (body == deck.subckts.end()) return;
  path.push_back(name);
  for (const auto& inner : body->second.statements)
    if (std::tolower(static_cast<unsigned char>(inner.text[0])) == 'x')
      walk(models, deck, body->second.file, inner, body->second.name, path, sizes);
  path.pop_back();
}

}  // namespace

fs::path ModelCopy::lib(const std::string& section) const {
  if (!cut) return shipped;
  auto found = sections.find(lower(section));
  return found == sections.end() ? shipped : found->second;
}

const DeviceModel* ModelLibrary::device(const std::string& name) const {
  for (const auto& file : files) {
    auto found = file.devices.find(lower(name));
    if (found != file.devices.end()) return &found->second;
  }
  return nullptr;
}

ModelLibrary read_models(const fs::path& lib) {
  ModelLibrary models;
  models.lib = fs::absolute(lib);
  if (!fs::is_regular_file(models.lib)) fail_in(models.lib.string(), "model library not found");
  models.lines = raw_lines(read_text(models.lib));

  // Read every file the .lib names once, and sort the device files out
  std::set<fs::path> seen;
  bool scale_set = false;
  Fingerprint content;
  content.add(join_lines(models.lines));
  for (const auto& include : lib_includes(models.lines, models.lib)) {
    fs::path file = include.file.lexically_normal();
    if (!seen.insert(file).second) continue;
    if (!fs::is_regular_file(file))
      fail_at(models.lib.string(), static_cast<int>(include.line) + 1, "included file not found: " + file.string());
    std::string text = read_text(file);
    content.add(file.string());
    content.add(text);
    std::string folded = lower(text);
    if (folded.find(".model") != std::string::npos && folded.find(".subckt") != std::string::npos) {
      DeviceFile device_file;
      device_file.file = file;
      device_file.written = unquote(include.written);
      device_file.lines = raw_lines(text);
      device_file.devices = parse_devices(device_file.lines);
      if (!device_file.devices.empty()) {
        models.files.push_back(std::move(device_file));
        continue;
      }
    }
    read_scale(models, scale_set, text, file.string());
  }
  models.fingerprint = content.hex();
  if (models.files.empty() && models.problem.empty())
    models.problem = "no file that " + models.lib.string() + " includes holds device subcircuits with binned cards";
  return models;
}

std::vector<DeviceSize> deck_sizes(const ModelLibrary& models, const std::string& text, const std::string& name,
                                   const fs::path& folder) {
  DeckText deck;
  deck.add(text, name, folder, true);
  std::vector<DeviceSize> sizes;
  std::vector<std::string> path;
  for (const auto& [file, statement] : deck.top) walk(models, deck, file, statement, "", path, sizes);
  return sizes;
}

std::vector<DeviceSize> netlist_sizes(const ModelLibrary& models, const std::vector<fs::path>& files,
                                      const std::vector<std::string>& subckts) {
  DeckText deck;
  for (const auto& file : files)
    if (deck.read.insert(fs::absolute(file)).second) deck.add(read_text(file), file.string(), file.parent_path(), false);
  std::vector<DeviceSize> sizes;
  std::vector<std::string> path;
  for (const auto& name : subckts) {
    if (!deck.subckts.count(lower(name))) throw Error("model bins: no netlist of the deck defines subcircuit " + name);
    walk_body(models, deck, lower(name), path, sizes);
  }
  return sizes;
}

bool card_holds(const ModelCard& card, const DeviceSize& size, double scale) {
  double length = size.l * scale, width = size.w * scale;
  if (!within(length, card.lmin, card.lmax)) return false;
  if (within(width, card.wmin, card.wmax)) return true;
  return size.nf > 1 && within(width / size.nf, card.wmin, card.wmax);
}

std::vector<std::string> check_cards(const DeviceFile& shipped, const std::string& copy) {
  std::vector<std::string> problems;
  std::vector<std::string> lines = raw_lines(copy);
  std::vector<Segment> ours = segments(shipped.lines, shipped.devices);
  std::vector<Segment> theirs = segments(lines, parse_devices(lines));
  const std::string name = shipped.file.filename().string();

  size_t j = 0;
  for (size_t i = 0; i < ours.size(); ++i) {
    const Segment& segment = ours[i];
    if (segment.card) {
      if (j >= theirs.size() || !theirs[j].card || theirs[j].name != segment.name) continue;
      const Segment& kept = theirs[j++];
      size_t count = std::max(segment.last - segment.first, kept.last - kept.first);
      for (size_t k = 0; k < count; ++k) {
        size_t at = segment.first + k, copied = kept.first + k;
        std::string expected = at < segment.last ? shipped.lines[at] : "(no line)";
        std::string found = copied < kept.last ? lines[copied] : "(no line)";
        if (expected == found) continue;
        problems.push_back(fmt::format("card {} of {}: shipped line {} \"{}\" is \"{}\" in the copy", segment.name,
                                       name, at + 1, trim(expected), trim(found)));
        break;
      }
      continue;
    }
    if (j < theirs.size() && !theirs[j].card && lines[theirs[j].first] == shipped.lines[segment.first]) {
      ++j;
      continue;
    }
    std::string found = j < theirs.size() ? trim(lines[theirs[j].first]) : "(end of file)";
    problems.push_back(fmt::format("{}: shipped line {} \"{}\" is \"{}\" in the copy", name, segment.first + 1,
                                   trim(shipped.lines[segment.first]), found));
    return problems;
  }
  if (j < theirs.size())
    problems.push_back(fmt::format("{}: the copy has {} more lines or cards than the shipped file", name,
                                   theirs.size() - j));
  return problems;
}

ModelCopy cut_models(const ModelLibrary& models, const std::vector<DeviceSize>& sizes, const fs::path& folder,
                     CardCheck check) {
  ModelCopy copy;
  copy.shipped = models.lib;
  copy.fingerprint = models.fingerprint;
  if (!models.problem.empty()) {
    copy.note = models.problem;
    return copy;
  }

  // Keep the cards that hold a size of the deck, and stop on a size that none holds
  std::map<const DeviceModel*, std::set<size_t>> kept;
  std::set<std::tuple<std::string, double, double, int>> distinct;
  for (const auto& size : sizes) {
    const DeviceModel* device = models.device(size.device);
    if (!device) throw Error(size.where + ": " + size.device + " is no device subcircuit of the models");
    if (!device->problem.empty()) {
      copy.note = "device " + device->name + ": " + device->problem;
      return copy;
    }
    auto& cards = kept[device];
    bool held = false;
    for (size_t k = 0; k < device->cards.size(); ++k)
      if (card_holds(device->cards[k], size, models.scale)) {
        cards.insert(k);
        held = true;
      }
    if (!held)
      throw Error(fmt::format("{}: {}: no model card of the models holds this size (L and W in {:g} m)", size.where,
                              size_text(size), models.scale));
    distinct.insert({size.device, size.l, size.w, size.nf});
  }

  if (folder.empty()) throw Error("model bins: no folder is given for the copy of " + models.lib.string());

  // Key the copy by the shipped files and the sizes
  Fingerprint key;
  key.add(models.lib.string());
  key.add(join_lines(models.lines));
  for (const auto& file : models.files) key.add(join_lines(file.lines));
  for (const auto& [device, l, w, nf] : distinct) key.add(fmt::format("{} {:.12g} {:.12g} {}", device, l, w, nf));
  fs::path place = folder / key.hex();

  // Device files without the cards that no size holds
  std::map<fs::path, fs::path> copied;
  std::vector<std::pair<fs::path, std::string>> texts;
  for (const auto& file : models.files) {
    std::vector<bool> drop(file.lines.size(), false);
    bool used = false;
    for (const auto& [device, cards] : kept) {
      if (file.devices.find(device->name) == file.devices.end() || &file.devices.at(device->name) != device) continue;
      used = true;
      copy.kept[device->name] = {cards.size(), device->cards.size()};
      for (size_t k = 0; k < device->cards.size(); ++k)
        if (!cards.count(k))
          for (size_t line = device->cards[k].first; line < device->cards[k].last; ++line) drop[line] = true;
    }
    if (!used) continue;
    std::vector<std::string> lines;
    for (size_t i = 0; i < file.lines.size(); ++i)
      if (!drop[i]) lines.push_back(file.lines[i]);
    std::string text = join_lines(lines);

    fs::path written = file.written;
    fs::path relative = written.is_relative() && written.lexically_normal().string().rfind("..", 0) != 0
                            ? written.lexically_normal()
                            : fs::path(file.file.filename());
    copied[file.file] = relative;
    for (const auto& problem : check_cards(file, text)) copy.problems.push_back(problem);
    texts.push_back({place / relative, text});
  }

  // The .lib as shipped, naming the copies and every other file by absolute path
  std::vector<std::string> lines = models.lines;
  for (const auto& include : lib_includes(models.lines, models.lib)) {
    fs::path file = include.file.lexically_normal();
    auto device = copied.find(file);
    fs::path path = device != copied.end() ? fs::absolute(place / device->second) : file;
    lines[include.line] = include.keyword + " \"" + path.string() + "\"" + (include.entry.empty() ? "" : " " + include.entry);
  }

  // Give each section a file of its own, because ngspice reads the includes of every section of a
  // library file whichever section a deck asks for
  for (size_t i = 0; i < lines.size(); ++i) {
    std::vector<std::string> words = split_ws(lines[i]);
    if (words.size() != 2 || lower(words[0]) != ".lib") continue;
    size_t end = i + 1;
    while (end < lines.size() && first_word(lines[end]) != ".endl") ++end;
    if (end == lines.size()) throw Error(fmt::format("{}:{}: section {} has no .endl", models.lib.string(), i + 1, words[1]));
    fs::path file = fs::absolute(place / lower(words[1]) / models.lib.filename());
    copy.sections[lower(words[1])] = file;
    texts.push_back({file, join_lines(std::vector<std::string>(lines.begin() + i, lines.begin() + end + 1))});
    i = end;
  }

  if (!copy.problems.empty() && check == CardCheck::stop) {
    std::string list;
    for (size_t k = 0; k < copy.problems.size() && k < 5; ++k) list += "\n  " + copy.problems[k];
    throw Error(fmt::format("model copy {}: {} lines differ from the shipped models:{}", place.string(),
                            copy.problems.size(), list));
  }

  // Write what differs from the files in place
  std::lock_guard<std::mutex> lock(write_mutex);
  for (const auto& [file, text] : texts) {
    if (fs::is_regular_file(file) && read_text(file) == text) continue;
    write_atomic(file, text);
  }

  // Fingerprint the shipped files and the cut device files, which name no folder of this checkout
  Fingerprint content;
  content.add(models.fingerprint);
  for (const auto& [file, text] : texts)
    if (file.filename() != models.lib.filename()) content.add(text);
  copy.fingerprint = content.hex();
  copy.cut = true;
  return copy;
}

namespace {

ModelCopy say_shipped(ModelCopy copy, const std::string& name) {
  if (!copy.cut)
    std::cerr << fmt::format("omleak: {}: the models are loaded as shipped, because {}\n", name, copy.note);
  return copy;
}

}  // namespace

ModelCopy models_for_deck(const fs::path& lib, const std::string& deck_text, const std::string& name,
                          const fs::path& deck_folder, const fs::path& folder) {
  ModelLibrary models = read_models(lib);
  return say_shipped(cut_models(models, deck_sizes(models, deck_text, name, deck_folder), folder), name);
}

ModelCopy models_for_netlists(const fs::path& lib, const std::vector<fs::path>& files,
                              const std::vector<std::string>& subckts, const std::string& name, const fs::path& folder) {
  ModelLibrary models = read_models(lib);
  return say_shipped(cut_models(models, netlist_sizes(models, files, subckts), folder), name);
}

}  // namespace omleak
