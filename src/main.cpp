// omleak command line
#include <cstdio>
#include <iostream>

#include <CLI/CLI.hpp>

#include "characterise.h"
#include "util/error.h"
#include "util/process.h"
#include "verify/verify.h"

namespace fs = std::filesystem;

int main(int argc, char** argv) {
  CLI::App app{"omleak: state-dependent leakage of standard cells, written as Liberty"};
  app.require_subcommand(1);

  std::string root = ".";
  std::string config = "config/library.toml";
  std::string bounds = "spec/leakage.toml";
  std::string out = "build";
  int jobs = 0;
  app.add_option("--root", root, "project root");
  app.add_option("--config", config, "library configuration, relative to the root");
  app.add_option("--bounds", bounds, "classes and bounds, relative to the root");
  app.add_option("--out", out, "build folder, relative to the root");
  app.add_option("-j,--jobs", jobs, "ngspice processes at once (default: the number of cores)");

  omleak::CharacteriseOptions characterise;
  auto* characterise_command = app.add_subcommand("characterise", "simulate, fit and write every corner");
  characterise_command->add_flag("--collect", characterise.collect,
                                 "refit from the result tables in build/runs without simulating");
  characterise_command->add_option("--section", characterise.sections, "build only these sections");

  std::vector<std::string> libraries;
  std::string verify_out = "";
  auto* verify_command = app.add_subcommand("verify", "hold every written value against a direct ngspice run");
  verify_command->add_option("libraries", libraries, "Liberty files (default: build/lib/*/*.lib)");
  verify_command->add_option("--report", verify_out, "report folder (default: build/verify)");

  omleak::FloorOptions floor;
  std::string floor_report = "doc/reports/floor.md";
  auto* floor_command = app.add_subcommand("floor", "gmin floor study");
  floor_command->add_option("--report", floor_report, "Markdown report, relative to the root");
  floor_command->add_flag("--check", floor.check, "fail when the study's gmin differs from the configuration's");

  CLI11_PARSE(app, argc, argv);

  fs::path root_path = fs::weakly_canonical(fs::absolute(root));
  int workers = jobs > 0 ? jobs : omleak::default_workers();
  try {
    if (*characterise_command) {
      characterise.root = root_path;
      characterise.config = root_path / config;
      characterise.bounds = root_path / bounds;
      characterise.out = root_path / out;
      characterise.workers = workers;
      return omleak::run_characterise(characterise);
    }
    if (*verify_command) {
      omleak::VerifyOptions options;
      options.root = root_path;
      options.config = root_path / config;
      options.bounds = root_path / bounds;
      options.out = verify_out.empty() ? root_path / out / "verify" : fs::absolute(verify_out);
      options.workers = workers;
      if (libraries.empty()) {
        fs::path lib_root = root_path / out / "lib";
        if (fs::is_directory(lib_root))
          for (const auto& entry : fs::recursive_directory_iterator(lib_root))
            if (entry.path().extension() == ".lib") options.libraries.push_back(entry.path());
        std::sort(options.libraries.begin(), options.libraries.end());
        if (options.libraries.empty()) throw omleak::Error(lib_root.string() + ": no Liberty file to verify");
      } else {
        for (const auto& library : libraries) options.libraries.push_back(fs::absolute(library));
      }
      return omleak::run_verify(options);
    }
    if (*floor_command) {
      floor.root = root_path;
      floor.config = root_path / config;
      floor.out = root_path / out;
      floor.report = root_path / floor_report;
      floor.workers = workers;
      return omleak::run_floor(floor);
    }
  } catch (const omleak::Error& error) {
    std::cerr << "omleak: error: " << error.what() << "\n";
    return 2;
  } catch (const std::exception& error) {
    std::cerr << "omleak: error: " << error.what() << "\n";
    return 2;
  }
  return 0;
}
