// -----------------------------------------------------------------------------
// search.hpp   Guarded z3 solver and the width search
// -----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include <z3++.h>

#include "model.hpp"

namespace onset {

unsigned long rlimit_count(const z3::stats& stats);

// One incremental solver whose constraints are guarded by their group, so that
// every check carries the groups as assumptions and an unsat check names its
// core. The cell's rlimit is one budget over all checks: z3 counts a check's
// limit from where the count stands, so each check is given what is left.
class Search {
public:
    Search(z3::context& ctx, const std::string& cell, const SolveOptions& options, Solution& solution);

    void add(const std::string& group, const z3::expr& e);

    // A literal that stands for e when assumed.
    z3::expr literal(const std::string& name, const z3::expr& e);

    // sat or unsat; a check that reaches the budget is an error
    bool check(const std::vector<z3::expr>& extra, const std::string& what, bool placement_only = false);

    z3::model model() { return solver_.get_model(); }

    // a definition that every check keeps, outside the groups
    void define(const z3::expr& e) { solver_.add(e); }

    // group names and other literals of the last unsat core
    std::vector<std::string> core();

private:
    static bool is_routing(const std::string& literal);
    [[noreturn]] void exhausted(const std::string& what, const std::string& reason);

    z3::context& ctx_;
    std::string cell_;
    z3::solver solver_;
    std::map<std::string, z3::expr> guard_;
    z3::expr_vector groups_;
    unsigned long budget_;
    bool trace_;
    Solution& solution_;
};

// Sites rise one at a time from the lower bound. At each width a check of
// the placement alone comes first, and only a width that it meets gets the
// full check. The cost is then bounded by bisection with the placement of the
// first sat model held (its order, flips, shared poly columns and merged
// nodes), and the last sat model is the layout.
z3::model bounded(Search& search, const std::string& cell, const z3::expr& sites, const std::vector<z3::expr>& facts,
                  const z3::expr& cost, const std::string& cost_name, int lower, int most, long resolution);

}  // namespace onset
