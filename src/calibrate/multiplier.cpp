// omleak multiplier
#include <algorithm>
#include <cmath>
#include <iostream>

#include <fmt/format.h>

#include "calibrate/calibrate.h"
#include "util/error.h"
#include "util/files.h"
#include "util/process.h"

namespace omleak {

namespace calibrate {

double corner_factor(const WrittenLibrary& base, const WrittenLibrary& corner, const std::string& reference_cell) {
  auto leakage_w = [&](const WrittenLibrary& library) {
    auto cell = library.cells.find(reference_cell);
    if (cell == library.cells.end())
      fail_in(library.file.string(), "has no reference cell " + reference_cell);
    if (!cell->second.cell_leakage)
      fail_at(library.file.string(), cell->second.line, "cell " + reference_cell + " has no cell_leakage_power");
    double value = *cell->second.cell_leakage * library.unit_w;
    if (!(value > 0) || !std::isfinite(value))
      fail_at(library.file.string(), cell->second.line, "cell_leakage_power of " + reference_cell + " is not positive");
    return value;
  };
  return leakage_w(corner) / leakage_w(base);
}

ScaledCell scale_cell(const CellLeakage& base, double base_unit_w, const CellLeakage& own, double own_unit_w,
                      double factor, const std::string& base_file, const std::string& own_file) {
  if (!(factor > 0) || !std::isfinite(factor)) throw Error(fmt::format("scale factor {} is not positive", factor));
  std::vector<size_t> partner = match_cells(own, base, own_file, base_file);
  ScaledCell scaled;
  for (size_t i = 0; i < own.states.size(); ++i) {
    double own_w = own.states[i].value * own_unit_w;
    double scaled_w = base.states[partner[i]].value * base_unit_w * factor;
    if (!(own_w > 0)) fail_at(own_file, own.states[i].line, "leakage is not positive");
    if (!(scaled_w > 0)) fail_at(base_file, base.states[partner[i]].line, "leakage is not positive");
    scaled.whens.push_back(own.states[i].when);
    scaled.own_w.push_back(own_w);
    scaled.scaled_w.push_back(scaled_w);
    scaled.error_pct.push_back(100 * (scaled_w - own_w) / own_w);
  }
  for (size_t i = 1; i < scaled.error_pct.size(); ++i)
    if (std::fabs(scaled.error_pct[i]) > std::fabs(scaled.error_pct[scaled.worst])) scaled.worst = i;
  scaled.pairs = misranked_pairs(scaled.scaled_w, scaled.own_w, 0.05);
  return scaled;
}

}  // namespace calibrate

namespace {

using namespace calibrate;

std::string percent(double value) { return fmt::format("{:+.1f}%", value); }

}  // namespace

int run_multiplier(const MultiplierOptions& options) {
  if (options.libraries.empty()) throw Error("multiplier: no library given");
  if (find_program("gnuplot").empty()) throw Error("multiplier: gnuplot was not found on PATH; it draws the plot");

  // Read every written library
  std::cerr << "multiplier: reading " << options.libraries.size() << " written libraries\n";
  std::map<std::string, WrittenLibrary> libraries;
  for (const auto& file : options.libraries) {
    WrittenLibrary library = read_written(file, {}, options.library_name);
    std::string corner = library.corner;
    if (libraries.count(corner)) fail_in(file.string(), "writes corner " + corner + " a second time");
    libraries.emplace(corner, std::move(library));
  }
  auto base_entry = libraries.find(options.base_corner);
  if (base_entry == libraries.end()) throw Error("multiplier: no written library of the base corner " + options.base_corner);
  const WrittenLibrary& base = base_entry->second;

  // Scale every other corner
  struct CornerRow {
    std::string corner;
    double factor = 0;
    std::map<std::string, ScaledCell> cells;
    std::vector<std::string> absent;          // base cells that the corner leaves out
  };
  std::vector<CornerRow> rows;
  std::vector<std::string> cell_order;
  for (const auto& [name, cell] : base.cells) cell_order.push_back(name);
  for (const auto& [corner, library] : libraries) {
    if (corner == options.base_corner) continue;
    CornerRow row{corner, corner_factor(base, library, options.reference_cell), {}, {}};
    for (const auto& name : cell_order) {
      auto own = library.cells.find(name);
      if (own == library.cells.end()) {
        row.absent.push_back(name);
        continue;
      }
      row.cells[name] = scale_cell(base.cells.at(name), base.unit_w, own->second, library.unit_w, row.factor,
                                   base.file.string(), library.file.string());
    }
    for (const auto& [name, cell] : library.cells)
      if (!base.cells.count(name))
        fail_in(library.file.string(), "cell " + name + " is not in the base corner's library, so it cannot be scaled");
    rows.push_back(row);
  }
  if (rows.empty()) throw Error("multiplier: no corner besides the base corner");

  // Plot one cell against temperature at the voltage with the most corners in one section
  struct PlotPoint {
    std::string corner;
    double temp = 0;
    std::vector<double> own_w, scaled_w;
  };
  auto temperature = [](const std::string& corner) {
    size_t c = corner.find('_');
    std::string text = c == std::string::npos ? "" : corner.substr(c + 1, corner.find('C', c) - c - 1);
    if (!text.empty() && text[0] == 'n') text = "-" + text.substr(1);
    return parse_double(text, "temperature of corner " + corner);
  };
  auto group_of = [](const std::string& corner) {
    return std::make_pair(corner.substr(0, corner.find('_')), corner.substr(corner.rfind('_') + 1));
  };
  if (!base.cells.count(options.plot_cell)) throw Error("multiplier: the base corner has no plot cell " + options.plot_cell);
  std::map<std::pair<std::string, std::string>, std::vector<PlotPoint>> by_voltage;
  const CellLeakage& base_plot = base.cells.at(options.plot_cell);
  std::vector<std::string> plot_whens;
  {
    PlotPoint point{base.corner, temperature(base.corner), {}, {}};
    for (const auto& state : base_plot.states) {
      plot_whens.push_back(state.when);
      point.own_w.push_back(state.value * base.unit_w);
    }
    point.scaled_w = point.own_w;
    by_voltage[group_of(base.corner)].push_back(point);
  }
  for (const auto& row : rows) {
    auto cell = row.cells.find(options.plot_cell);
    if (cell == row.cells.end()) continue;
    if (cell->second.whens != plot_whens)
      throw Error("multiplier: " + options.plot_cell + " at " + row.corner + " lists its states in another order");
    by_voltage[group_of(row.corner)].push_back({row.corner, temperature(row.corner), cell->second.own_w, cell->second.scaled_w});
  }
  auto plotted = by_voltage.find(group_of(base.corner));
  for (auto it = by_voltage.begin(); it != by_voltage.end(); ++it)
    if (it->second.size() > plotted->second.size()) plotted = it;
  std::vector<PlotPoint> plot_points = plotted->second;
  std::sort(plot_points.begin(), plot_points.end(), [](const PlotPoint& a, const PlotPoint& b) { return a.temp < b.temp; });

  fs::path folder = fs::absolute(options.out / "report");
  fs::create_directories(folder);
  std::string data = "# temperature C, then own and scaled power in pW of each state\n";
  for (const auto& point : plot_points) {
    data += fmt::format("{:g}", point.temp);
    for (size_t s = 0; s < plot_whens.size(); ++s)
      data += fmt::format(" {:.6e} {:.6e}", point.own_w[s] * 1e12, point.scaled_w[s] * 1e12);
    data += "\n";
  }
  write_atomic(folder / "multiplier_plot.dat", data);
  const std::string& volts = plotted->first.second;
  std::string script = fmt::format(
      "set terminal pngcairo size 640,420 font \",9\" noenhanced\nset output \"multiplier.png\"\n"
      "set title \"{} at {} V, {} section, scaled from {} (dashed)\"\n"
      "set xlabel \"temperature (C)\"\nset ylabel \"leakage power (pW)\"\nset logscale y\nset key left top\n"
      "plot ",
      options.plot_cell, volts.substr(0, 1) + "." + volts.substr(2), plotted->first.first, options.base_corner);
  for (size_t s = 0; s < plot_whens.size(); ++s) {
    script += fmt::format("{}\"multiplier_plot.dat\" using 1:{} with linespoints lc {} pt 7 title \"{} own\", ",
                          s ? ", " : "", 2 + 2 * s, s + 1, plot_whens[s]);
    script += fmt::format("\"multiplier_plot.dat\" using 1:{} with linespoints lc {} dt 2 pt 4 title \"{} scaled\"",
                          3 + 2 * s, s + 1, plot_whens[s]);
  }
  script += "\n";
  write_atomic(folder / "multiplier_plot.gp", script);
  fs::remove(folder / "multiplier.png");
  std::vector<JobResult> plot =
      run_jobs({{"gnuplot", {"gnuplot", "multiplier_plot.gp"}, folder, folder / "multiplier_plot.log"}}, 1);
  if (!plot[0].error.empty() || !fs::exists(folder / "multiplier.png"))
    fail_in((folder / "multiplier_plot.log").string(), "gnuplot drew no plot: " + plot[0].error);

  // Place a copy beside the report when it is small
  fs::create_directories(options.report.parent_path());
  fs::path beside = options.report.parent_path() / "multiplier.png";
  uintmax_t plot_bytes = fs::file_size(folder / "multiplier.png");
  bool plot_beside = fs::equivalent(options.report.parent_path(), folder);
  if (!plot_beside && plot_bytes < 50000) {
    fs::copy_file(folder / "multiplier.png", beside, fs::copy_options::overwrite_existing);
    plot_beside = true;
  }

  // Report
  const std::string commit = source_commit(options.root);
  std::string md = "# Single-multiplier study\n\n";
  md += fmt::format(
      "Generated by `omleak multiplier` at commit {} from the {} libraries in `{}`. Every figure below comes from "
      "this one run. It asks how far a characteriser that scales one typical number per corner would land from "
      "omleak's own values. Every state of every cell at `{}` is scaled to each other written corner by one "
      "factor, the ratio of the `cell_leakage_power` of `{}` at that corner to its value at `{}`, and compared "
      "with omleak's own value there. The study gates nothing.\n\n",
      commit, libraries.size(), fs::proximate(options.libraries.front().parent_path().parent_path(), options.root).string(),
      options.base_corner, options.reference_cell, options.base_corner);

  // Summary
  double worst = 0;
  std::string worst_where;
  size_t counted = 0, misranked = 0;
  std::string example;
  for (const auto& row : rows)
    for (const auto& [name, cell] : row.cells) {
      if (std::fabs(cell.error_pct[cell.worst]) > std::fabs(worst)) {
        worst = cell.error_pct[cell.worst];
        worst_where = fmt::format("`{}` `{}` at {}", name, cell.whens[cell.worst], row.corner);
      }
      counted += cell.pairs.counted;
      misranked += cell.pairs.misranked;
      if (example.empty() && !cell.pairs.examples.empty()) {
        auto [i, j] = cell.pairs.examples.front();
        example = fmt::format("`{}` against `{}` of `{}` at {} (own {:.4g} and {:.4g} pW, scaled {:.4g} and {:.4g} pW)",
                              cell.whens[i], cell.whens[j], name, row.corner, cell.own_w[i] * 1e12,
                              cell.own_w[j] * 1e12, cell.scaled_w[i] * 1e12, cell.scaled_w[j] * 1e12);
      }
    }
  md += fmt::format("The worst error of a scaled state is {} ({}). Of {} pairs of states that differ by more than "
                    "5% of the larger in both the scaled and the own values, {} are ranked the other way by the "
                    "scaled values{}.\n\n",
                    percent(worst), worst_where, counted, misranked, example.empty() ? "" : ", for example " + example);

  // Factors and per cell tables
  md += "Worst error of a state, scaled against own, per cell and corner:\n\n| corner | factor |";
  for (const auto& name : cell_order) md += " " + name + " |";
  md += "\n|---|---|";
  for (size_t i = 0; i < cell_order.size(); ++i) md += "---|";
  md += "\n";
  for (const auto& row : rows) {
    md += fmt::format("| {} | {:.4g} |", row.corner, row.factor);
    for (const auto& name : cell_order) {
      auto found = row.cells.find(name);
      md += found == row.cells.end() ? " left out |" : " " + percent(found->second.error_pct[found->second.worst]) + " |";
    }
    md += "\n";
  }
  md += "\nPairs of states ranked the other way, of the pairs counted, per cell and corner:\n\n| corner |";
  for (const auto& name : cell_order) md += " " + name + " |";
  md += "\n|---|";
  for (size_t i = 0; i < cell_order.size(); ++i) md += "---|";
  md += "\n";
  for (const auto& row : rows) {
    md += "| " + row.corner + " |";
    for (const auto& name : cell_order) {
      auto found = row.cells.find(name);
      md += found == row.cells.end()
                ? " left out |"
                : fmt::format(" {} of {} |", found->second.pairs.misranked, found->second.pairs.counted);
    }
    md += "\n";
  }
  md += "\n\"left out\" marks a cell that the corner's library does not hold, because it missed at that corner.\n\n";

  // Plot
  md += "## Plot\n\n";
  std::string plotted_corners;
  for (const auto& point : plot_points) plotted_corners += (plotted_corners.empty() ? "" : ", ") + point.corner;
  md += fmt::format("`{}` against temperature at the corners {}, own values solid and scaled values dashed.\n\n",
                    options.plot_cell, plotted_corners);
  md += plot_beside ? "![states against temperature](multiplier.png)\n"
                    : fmt::format("The plot is {} bytes, too large to keep beside this report; it is drawn to "
                                  "`build/report/multiplier.png`.\n",
                                  plot_bytes);

  write_atomic(options.report, md);
  std::cerr << "multiplier: " << rows.size() << " corners scaled, worst " << percent(worst) << ", " << misranked
            << " of " << counted << " pairs ranked the other way; report " << options.report.string() << "\n";
  return 0;
}

}  // namespace omleak
