// -----------------------------------------------------------------------------
// model.cpp   z3 placement and routing model of one cell
// -----------------------------------------------------------------------------
#include "model.hpp"

#include <algorithm>
#include <iostream>
#include <set>

#include <z3++.h>

#include "build.hpp"
#include "search.hpp"

namespace onset {

// ---- Tap cells ---------------------------------------------------------------

Solution Model::solve_tap(const SolveOptions& options) {
    const Geometry& g = geometry_;
    const long grid = g.grid;
    auto u = [grid](long nm) { return static_cast<int>(nm / grid); };
    z3::context ctx;
    current_ = Solution();
    Solution& solution = current_;
    Search search(ctx, cell_.name, options, solution);
    auto add = [&search](const std::string& group, const z3::expr& e) { search.add(group, e); };

    z3::expr sites = ctx.int_const("sites");
    z3::expr width = sites * u(row_.site_width);
    z3::expr tie = ctx.int_const("tie.left");
    const int tie_w = u(g.tie_width);
    const int strap_left = u(g.cont_active);

    add("width", sites >= 1 && sites <= options.max_sites);
    add("TGO.a", tie >= u(g.tie_side) && tie + tie_w <= width - u(g.tie_side));
    add("pSD.b", tie - u(g.psd_tie_enclosure) >= u(g.psd_margin) &&
                     tie + tie_w + u(g.psd_tie_enclosure) <= width - u(g.psd_margin));
    const int64_t psd_height = g.tie_height + 2 * g.psd_enclosure;
    add("pSD.k", (width - 2 * u(g.psd_margin)) * ctx.int_val(psd_height * grid) >=
                     ctx.int_val(static_cast<int64_t>(g.psd_area)));
    add("M1.side", tie + strap_left >= u(g.m1_space / 2) &&
                       tie + strap_left + u(g.cont) <= width - u(g.m1_space / 2));
    add("pSD.d1", ctx.int_val(u(tie_span('n').hi + rules_.nm("pSD_d1"))) <= ctx.int_val(u(row_.height - g.psd_strip)));
    add("pSD.k", width * ctx.int_val(g.psd_strip * grid) >= ctx.int_val(static_cast<int64_t>(g.psd_area)));
    add("Act.d", ctx.int_val(static_cast<int64_t>(g.tie_width) * g.tie_height) >=
                     ctx.int_val(static_cast<int64_t>(rules_.area_nm2("Act_d"))));

    // the tie as near the centre as the grid allows
    z3::expr off_centre = 2 * tie + tie_w - width;
    z3::expr cost = z3::ite(off_centre < 0, -off_centre, off_centre);
    solution.lower_bound = lower_bound();
    solution.start = solution.lower_bound;
    z3::model m = bounded(search, cell_.name, sites, {}, cost, "tie offset", solution.start, options.max_sites, 1);
    solution.width = m.eval(sites, true).get_numeral_int64() * row_.site_width;
    solution.tie_left = m.eval(tie, true).get_numeral_int64() * grid;
    return solution;
}

// ---- Fills -------------------------------------------------------------------

// A fill holds no device, so its width is the one given and nothing is solved.
Solution Model::solve_fill(const SolveOptions& options) {
    current_ = Solution();
    current_.lower_bound = lower_bound();
    current_.start = current_.lower_bound;
    current_.width = cell_.start_sites * row_.site_width;
    current_.rlimit_limit = options.rlimit;
    return current_;
}

// ---- Solver ------------------------------------------------------------------

Solution Model::solve(const SolveOptions& options) {
    if (cell_.kind == "tap") return solve_tap(options);
    if (cell_.kind == "fill") return solve_fill(options);
    const Geometry& g = geometry_;
    const Row& row = row_;
    const long grid = g.grid;
    auto u = [grid](long nm) { return static_cast<int>(nm / grid); };

    z3::context ctx;
    current_ = Solution();
    Solution& solution = current_;
    Search search(ctx, cell_.name, options, solution);
    auto add = [&search](const std::string& group, const z3::expr& e) { search.add(group, e); };
    Build build(ctx, search, cell_);

    // ---- Nets ----------------------------------------------------------------

    build.net_id("VSS");
    build.net_id("VDD");
    for (const auto& d : cell_.devices) {
        build.net_id(d.gate);
        build.net_id(d.source);
        build.net_id(d.drain);
    }
    build.pins.insert(cell_.pins.begin(), cell_.pins.end());
    const auto& pins = build.pins;

    // ---- Cell width ----------------------------------------------------------

    build.site = u(row.site_width);
    build.sites = ctx.int_const("sites");
    build.width = build.sites * build.site;
    const int site = build.site;
    const z3::expr& sites = build.sites;
    add("width", sites >= 1 && sites <= options.max_sites);

    const size_t count = build.count;
    const bool given = build.given;

    build.symmetry = options.symmetry;
    build.partitions = options.partitions;
    constrain_placement(build);
    constrain_routing(build);

    const auto& v = build.fingers;
    const auto& merged = build.merged;
    const auto& left_contacted = build.left_contacted;
    const auto& right_contacted = build.right_contacted;
    const auto& align = build.align;
    const auto& has_contact = build.has_contact;
    const auto& trunks = build.trunks;
    const auto& strap_second = build.strap_second;
    const auto& gate_second = build.gate_second;
    const z3::expr& wire = build.wire;

    // ---- Solve ---------------------------------------------------------------

    solution.lower_bound = lower_bound();
    // a start given in the layout source leaves the narrower widths unchecked
    solution.start = std::max(solution.lower_bound, cell_.start_sites);
    // facts of a placement, held in the bisection
    std::vector<z3::expr> facts;
    for (size_t i = 0; i < count && !given; ++i) {
        facts.insert(facts.end(), v[i].slot.begin(), v[i].slot.end());
        facts.push_back(v[i].flip);
    }
    for (const auto& [key, a] : align)
        if (!given) facts.push_back(a);
    for (const auto& [net, m] : merged) facts.push_back(m);

    // with a given placement the first routed layout is kept: a bisection
    // step there costs as much as the full check itself
    z3::model m = bounded(search, cell_.name, sites, facts, wire, "wiring", solution.start, options.max_sites,
                          given ? 0 : site);

    // ---- Read back -----------------------------------------------------------

    auto value = [&](const z3::expr& e) { return m.eval(e, true).get_numeral_int64(); };
    auto truth = [&](const z3::expr& e) { return m.eval(e, true).is_true(); };

    solution.width = value(sites) * row.site_width;
    for (size_t i = 0; i < count; ++i) {
        FingerPlace f;
        for (size_t k = 0; k < v[i].slot.size(); ++k)
            if (truth(v[i].slot[k])) f.position = static_cast<int>(k);
        f.flip = truth(v[i].flip);
        f.gate_x = value(v[i].gx) * grid;
        f.active_left = value(v[i].axl) * grid;
        f.active_right = value(v[i].axr) * grid;
        f.contact_left = value(v[i].cl) * grid;
        f.contact_right = value(v[i].cr) * grid;
        f.left_contacted = truth(left_contacted[i]);
        f.right_contacted = truth(right_contacted[i]);
        f.gate_contact = truth(has_contact[i]);
        f.left_second = truth(strap_second[2 * i]);
        f.right_second = truth(strap_second[2 * i + 1]);
        f.gate_second = truth(gate_second[i]);
        f.left_inner = truth(v[i].inner_left);
        f.right_inner = truth(v[i].inner_right);
        f.gate_contact_x = value(v[i].gcx) * grid;
        f.gate_contact_y = value(v[i].gcy) * grid;
        for (auto& [key, a] : align)
            if (truth(a)) {
                if (key.first == i) f.aligned = static_cast<int>(key.second);
                if (key.second == i) f.aligned = static_cast<int>(key.first);
            }
        solution.fingers.push_back(f);
    }
    for (const auto& t : trunks) {
        TrunkPlace place;
        place.net = t.net;
        place.present = truth(t.present);
        place.track = static_cast<int>(value(t.track));
        place.left = value(t.left) * grid;
        place.right = value(t.right) * grid;
        place.pin = pins.count(t.net) > 0;
        place.landing_site = static_cast<int>(value(t.landing));
        place.bridge = truth(t.bridge);
        place.track2 = static_cast<int>(value(t.track2));
        place.left2 = value(t.left2) * grid;
        place.right2 = value(t.right2) * grid;
        place.bridge_site = static_cast<int>(value(t.via_site));
        solution.trunks.push_back(place);
        if (options.trace && place.bridge)
            std::cerr << cell_.name << ": " << place.net << " takes a Metal2 bridge from track " << place.track
                      << " to track " << place.track2 << " at site " << place.bridge_site << "\n";
    }
    return solution;
}

}  // namespace onset
