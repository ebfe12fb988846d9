// -----------------------------------------------------------------------------
// search.cpp   Guarded z3 solver and the width search
// -----------------------------------------------------------------------------
#include "search.hpp"

#include <algorithm>
#include <iostream>

namespace onset {

unsigned long rlimit_count(const z3::stats& stats) {
    for (unsigned i = 0; i < stats.size(); ++i)
        if (stats.key(i) == "rlimit count")
            return stats.is_uint(i) ? static_cast<unsigned long>(stats.uint_value(i))
                                    : static_cast<unsigned long>(stats.double_value(i));
    throw Error("z3 reports no rlimit count");
}

// ---- Guarded solver ----------------------------------------------------------

Search::Search(z3::context& ctx, const std::string& cell, const SolveOptions& options, Solution& solution)
    : ctx_(ctx), cell_(cell), solver_(ctx), groups_(ctx), budget_(options.rlimit), trace_(options.trace),
      solution_(solution) {
    z3::set_param("smt.random_seed", static_cast<int>(options.seed));
    z3::set_param("sat.random_seed", static_cast<int>(options.seed));
    z3::params params(ctx);
    params.set("random_seed", options.seed);
    params.set("threads", 1U);
    solver_.set(params);
    solution_.rlimit_limit = budget_;
}

void Search::add(const std::string& group, const z3::expr& e) {
    auto it = guard_.find(group);
    if (it == guard_.end()) {
        it = guard_.emplace(group, ctx_.bool_const(("group." + group).c_str())).first;
        groups_.push_back(it->second);
    }
    solver_.add(z3::implies(it->second, e));
}

z3::expr Search::literal(const std::string& name, const z3::expr& e) {
    z3::expr l = ctx_.bool_const(name.c_str());
    solver_.add(z3::implies(l, e));
    return l;
}

bool Search::check(const std::vector<z3::expr>& extra, const std::string& what, bool placement_only) {
    if (solution_.rlimit_used >= budget_) exhausted(what, "no rlimit left");
    z3::params params(ctx_);
    params.set("rlimit", static_cast<unsigned>(budget_ - solution_.rlimit_used));
    solver_.set(params);
    z3::expr_vector assumptions(ctx_);
    for (const auto& e : groups_)
        if (!placement_only || !is_routing(e.to_string())) assumptions.push_back(e);
    for (const auto& e : extra) assumptions.push_back(e);
    z3::check_result result = solver_.check(assumptions);
    unsigned long before = solution_.rlimit_used;
    solution_.rlimit_used = rlimit_count(solver_.statistics());
    solution_.checks++;
    if (trace_) {
        const char* answer = result == z3::sat ? "sat" : result == z3::unsat ? "unsat" : "unknown";
        std::cerr << cell_ << ": " << what << ": " << answer << ", rlimit " << solution_.rlimit_used - before
                  << "\n";
        // where the units went: z3's counters are totals over the solver's life
        z3::stats stats = solver_.statistics();
        auto total = [&stats](const char* key) -> std::string {
            for (unsigned i = 0; i < stats.size(); ++i)
                if (stats.key(i) == key)
                    return std::to_string(stats.is_uint(i) ? static_cast<unsigned long>(stats.uint_value(i))
                                                           : static_cast<unsigned long>(stats.double_value(i)));
            return "-";
        };
        std::cerr << "  totals: conflicts " << total("conflicts") << ", decisions " << total("decisions")
                  << ", propagations " << total("propagations") << ", simplex calls "
                  << total("arith-make-feasible") << ", arith conflicts " << total("arith-conflicts")
                  << ", tableau columns " << total("arith-max-columns") << "\n";
    }
    if (result == z3::unknown) exhausted(what, solver_.reason_unknown());
    // z3 looks at its limit now and then, so a check may end past it
    if (solution_.rlimit_used > budget_) exhausted(what, "past the budget");
    return result == z3::sat;
}

std::vector<std::string> Search::core() {
    std::vector<std::string> names;
    for (const auto& e : solver_.unsat_core()) {
        std::string name = e.to_string();
        names.push_back(name.rfind("group.", 0) == 0 ? name.substr(6) : name);
    }
    return names;
}

bool Search::is_routing(const std::string& literal) {
    for (const char* prefix : {"group.M1.", "group.M2.", "group.trunk", "group.pin."})
        if (literal.rfind(prefix, 0) == 0) return true;
    return false;
}

void Search::exhausted(const std::string& what, const std::string& reason) {
    throw Error("cell " + cell_ + ": " + what + " undecided (" + reason + ") after " +
                std::to_string(solution_.rlimit_used) + " of " + std::to_string(budget_) + " rlimit");
}

// ---- Width search ------------------------------------------------------------

z3::model bounded(Search& search, const std::string& cell, const z3::expr& sites, const std::vector<z3::expr>& facts,
                  const z3::expr& cost, const std::string& cost_name, int lower, int most, long resolution) {
    int width = lower;
    z3::expr at = search.literal("sites." + std::to_string(width), sites == width);
    std::vector<z3::expr> held;
    auto fits = [&]() {
        std::string where = std::to_string(width) + " sites";
        if (!search.check({at}, "placement check at " + where, true)) return false;
        if (!search.check({at}, "check at " + where)) return false;
        z3::model found = search.model();
        held = {at};
        for (const auto& f : facts) held.push_back(found.eval(f, true).is_true() ? f : !f);
        return true;
    };
    while (!fits()) {
        auto core = search.core();
        bool width_bound = std::find(core.begin(), core.end(), at.to_string()) != core.end();
        if (!width_bound || width >= most) {
            std::string groups;
            for (const auto& name : core)
                if (name != at.to_string()) groups += (groups.empty() ? "" : ", ") + name;
            throw Error("cell " + cell + ": model is unsat" +
                        (width_bound ? " at " + std::to_string(width) + " sites" : std::string()) +
                        "; core groups: " + groups);
        }
        ++width;
        at = search.literal("sites." + std::to_string(width), sites == width);
    }
    z3::model best = search.model();
    long high = best.eval(cost, true).get_numeral_int64();
    long low = 0;
    // to within the resolution, or an eighth of the first layout's cost
    // where that is coarser, because each step on a large cell costs nearly
    // as much as the full check; a resolution of zero keeps the first layout
    if (resolution > 0) resolution = std::max(resolution, high / 8);
    while (resolution > 0 && high - low >= resolution) {
        long middle = low + (high - low) / 2;
        z3::expr bound = search.literal("cost." + std::to_string(middle), cost <= static_cast<int>(middle));
        std::vector<z3::expr> assumed{bound};
        assumed.insert(assumed.end(), held.begin(), held.end());
        if (search.check(assumed, "bisection of the " + cost_name + " at " + std::to_string(middle))) {
            best = search.model();
            high = best.eval(cost, true).get_numeral_int64();
        } else {
            low = middle + 1;
        }
    }
    return best;
}

}  // namespace onset
