// -----------------------------------------------------------------------------
// main.cpp   onset-synth command line
// -----------------------------------------------------------------------------
#include <fcntl.h>
#include <unistd.h>

#include <cerrno>
#include <cstdlib>
#include <cstring>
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
    "                   [--rlimit N] [--seed N] [--max-sites N] [--trace] [--no-symmetry]\n"
    "                   [--no-partitions]\n"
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

// Every run that reaches the solve adds its start and its result to
// ONSET_SOLVE_LOG, so that CI can sum the rlimit of all its solves. Each line
// goes out in one write on an O_APPEND descriptor, because parallel runs
// share the file.
void log_solve(const std::string& line) {
    const char* path = std::getenv("ONSET_SOLVE_LOG");
    if (!path || !*path) return;
    int file = open(path, O_WRONLY | O_APPEND | O_CREAT, 0644);
    if (file < 0) throw onset::Error(std::string("cannot open solve log ") + path + ": " + std::strerror(errno));
    std::string text = line + "\n";
    ssize_t written = write(file, text.data(), text.size());
    int error = errno;
    close(file);
    if (written != static_cast<ssize_t>(text.size()))
        throw onset::Error(std::string("cannot append to solve log ") + path + ": " + std::strerror(error));
}

}  // namespace

int main(int argc, char** argv) {
    std::map<std::string, std::string> args;
    for (int i = 1; i < argc; ++i) {
        std::string key = argv[i];
        if (key == "--z3-version" || key == "--trace" || key == "--no-symmetry" ||
            key == "--no-partitions") {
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

    // set from the solve on, until its line is in the log
    std::string unlogged_cell;
    unsigned long unlogged_budget = 0;
    const onset::Model* solving = nullptr;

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

        options.symmetry = !args.count("--no-symmetry");
        options.partitions = !args.count("--no-partitions");
        unlogged_cell = cell.name;
        unlogged_budget = options.rlimit;
        solving = &model;
        // a run killed before its last line still shows in the log
        log_solve(cell.name + ": started, rlimit budget " + std::to_string(options.rlimit));
        onset::Solution solution = model.solve(options);
        onset::CellLayout layout = onset::draw(model, solution);
        onset::write_gds(layout, args["--gds"]);
        onset::write_lef(layout, row, args["--lef"]);
        std::string report =
            cell.name + ": " + std::to_string(solution.width / row.site_width) + " sites, lower bound " +
            std::to_string(solution.lower_bound) +
            (solution.start > solution.lower_bound ? ", started at " + std::to_string(solution.start) : "") + ", " +
            std::to_string(solution.checks) + " checks, rlimit " + std::to_string(solution.rlimit_used) + " of " +
            std::to_string(solution.rlimit_limit);
        unlogged_cell.clear();
        log_solve(report);
        std::cout << report << "\n";
        return 0;
    } catch (const onset::Error& e) {
        std::cerr << "onset-synth: " << e.what() << "\n";
    } catch (const z3::exception& e) {
        std::cerr << "onset-synth: z3: " << e.msg() << "\n";
    } catch (const std::exception& e) {
        std::cerr << "onset-synth: " << e.what() << "\n";
    }

    // A check may stop past its limit, so the line counts the units spent.
    if (!unlogged_cell.empty()) {
        try {
            log_solve(unlogged_cell + ": failed after rlimit " + std::to_string(solving ? solving->spent() : 0) +
                      " of " + std::to_string(unlogged_budget));
        } catch (const onset::Error& e) {
            std::cerr << "onset-synth: " << e.what() << "\n";
        }
    }
    return 1;
}
