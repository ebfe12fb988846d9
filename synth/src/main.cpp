// -----------------------------------------------------------------------------
// main.cpp   onset-synth command line
// -----------------------------------------------------------------------------
#include <cstdlib>
#include <iostream>
#include <map>
#include <string>

#include <z3++.h>

#include "gds.hpp"
#include "layout.hpp"
#include "lef.hpp"
#include "model.hpp"

namespace {

const char* const usage =
    "usage: onset-synth --row ROW.toml --cell CELL.layout.toml --gds OUT.gds --lef OUT.lef\n"
    "                   [--rules JSON] [--deck MAXIMAL.drc] [--devices TECH.json]\n"
    "                   [--rlimit N] [--seed N] [--max-sites N] [--trace]\n"
    "       onset-synth --row ROW.toml --site-lef OUT.lef --tracks OUT.tcl\n"
    "       onset-synth --z3-version\n";

std::string loaded_z3() {
    unsigned major = 0, minor = 0, build = 0, revision = 0;
    Z3_get_version(&major, &minor, &build, &revision);
    return std::to_string(major) + "." + std::to_string(minor) + "." + std::to_string(build);
}

// z3 takes its rlimit and seed as unsigned int
unsigned long count(const std::string& text, const std::string& option, unsigned long most = 4294967295UL) {
    bool digits = !text.empty() && text.find_first_not_of("0123456789") == std::string::npos;
    if (!digits || text.size() > 10 || std::stoull(text) > most || std::stoull(text) == 0)
        throw onset::Error(option + " takes a whole number from 1 to " + std::to_string(most) + ", not \"" + text +
                           "\"");
    return std::stoul(text);
}

}  // namespace

int main(int argc, char** argv) {
    std::map<std::string, std::string> args;
    for (int i = 1; i < argc; ++i) {
        std::string key = argv[i];
        if (key == "--z3-version" || key == "--trace") {
            args[key] = "1";
            continue;
        }
        if (key.rfind("--", 0) != 0 || i + 1 >= argc) {
            std::cerr << usage;
            return 2;
        }
        args[key] = argv[++i];
    }

    // layouts depend on the solver release, so any other libz3 is refused
    const std::string z3 = loaded_z3();
    if (z3 != ONSET_Z3_VERSION) {
        std::cerr << "onset-synth: libz3 " << z3 << " is loaded, but layouts are made with " << ONSET_Z3_VERSION
                  << " only\n";
        return 3;
    }
    if (args.count("--z3-version")) {
        std::cout << "libz3 " << z3 << "\n";
        return 0;
    }

    try {
        if (!args.count("--row")) throw onset::Error("--row is required");
        const char* pdk = std::getenv("PDK_ROOT");
        std::string decks = pdk ? std::string(pdk) + "/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/" : "";
        std::string json = args.count("--rules") ? args["--rules"] : decks + "sg13g2_tech_default.json";
        std::string deck = args.count("--deck") ? args["--deck"] : decks + "sg13g2_maximal.drc";
        std::string devices = args.count("--devices")
                                  ? args["--devices"]
                                  : (pdk ? std::string(pdk) : std::string()) +
                                        "/ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json";
        if (!pdk && (!args.count("--rules") || !args.count("--deck") || !args.count("--devices")))
            throw onset::Error("PDK_ROOT is not set and --rules, --deck or --devices is missing");

        onset::Rules rules = onset::Rules::load(json, deck, devices);
        onset::Row row = onset::Row::load(args["--row"], rules.grid_nm());

        if (args.count("--site-lef") || args.count("--tracks")) {
            if (args.count("--site-lef")) onset::write_site_lef(row, args["--site-lef"]);
            if (args.count("--tracks")) onset::write_tracks(row, args["--tracks"]);
            return 0;
        }
        for (const char* key : {"--cell", "--gds", "--lef"})
            if (!args.count(key)) throw onset::Error(std::string(key) + " is required");

        onset::CellSource cell = onset::CellSource::load(args["--cell"], rules);
        onset::Model model(rules, row, cell);
        onset::SolveOptions options;
        if (cell.rlimit) options.rlimit = cell.rlimit;
        if (args.count("--rlimit")) options.rlimit = count(args["--rlimit"], "--rlimit");
        options.trace = args.count("--trace") > 0;
        if (args.count("--max-sites")) options.max_sites = static_cast<int>(count(args["--max-sites"], "--max-sites", 1000));
        if (args.count("--seed")) options.seed = static_cast<unsigned>(count(args["--seed"], "--seed"));
        onset::Solution solution = model.solve(options);
        onset::CellLayout layout = onset::draw(model, solution);
        onset::write_gds(layout, args["--gds"]);
        onset::write_lef(layout, row, args["--lef"]);
        std::cout << cell.name << ": " << solution.width / row.site_width << " sites, lower bound "
                  << solution.lower_bound
                  << (solution.start > solution.lower_bound ? ", started at " + std::to_string(solution.start) : "")
                  << ", " << solution.checks << " checks, rlimit " << solution.rlimit_used
                  << " of " << solution.rlimit_limit << "\n";
    } catch (const onset::Error& e) {
        std::cerr << "onset-synth: " << e.what() << "\n";
        return 1;
    } catch (const z3::exception& e) {
        std::cerr << "onset-synth: z3: " << e.msg() << "\n";
        return 1;
    } catch (const std::exception& e) {
        std::cerr << "onset-synth: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
