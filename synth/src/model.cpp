// -----------------------------------------------------------------------------
// model.cpp   z3 placement and routing model of one cell
// -----------------------------------------------------------------------------
#include "model.hpp"

#include <algorithm>
#include <array>
#include <iostream>
#include <set>

#include <z3++.h>

namespace onset {

namespace {

long ceil_to(long value, long step) { return ((value + step - 1) / step) * step; }

// Contacts of one column, centred in the allowed span of y.
std::vector<long> contact_stack(long lo, long hi, long size, long space, long grid) {
    std::vector<long> out;
    long span = hi - lo;
    if (span < size) return out;
    long count = (span + space) / (size + space);
    long used = count * size + (count - 1) * space;
    long start = lo + ((span - used) / 2 / grid) * grid;
    for (long i = 0; i < count; ++i) out.push_back(start + i * (size + space));
    return out;
}

// At most a given number of contacts, at the outer end of the span ('n' the
// lower, 'p' the upper), which leaves the inner part of a wide diffusion
// free for Metal1 trunks.
std::vector<long> outer_stack(long lo, long hi, long size, long space, long most, char type) {
    long count = std::min(most, (hi - lo + space) / (size + space));
    std::vector<long> out;
    for (long i = 0; i < count; ++i)
        out.push_back(type == 'n' ? lo + i * (size + space) : hi - size - (count - 1 - i) * (size + space));
    return out;
}

}  // namespace

// ---- Rule values -------------------------------------------------------------

Geometry::Geometry(const Rules& r, const Row& row) {
    grid = r.grid_nm();
    act_space = r.nm("Act_b");
    act_ext = r.nm("Act_c");
    gate_space = r.nm("Gat_b");
    gate_space_active = std::max(r.nm("Gat_b"), r.nm("Gat_b1"));
    endcap = r.nm("Gat_c");
    poly_active = r.nm("Gat_d");
    cont = r.nm("Cnt_a");
    cont_space = r.nm("Cnt_b");
    cont_active = r.nm("Cnt_c");
    cont_poly_enclosure = r.nm("Cnt_d");
    cont_poly_active = r.nm("Cnt_e");
    cont_to_gate = r.nm("Cnt_f");
    m1_width = r.nm("M1_a");
    m1_space = r.nm("M1_b");
    m1_endcap = r.nm("M1_c1");
    m1_area = r.area_nm2("M1_d");
    via = r.nm("V1_a");
    via_side = r.nm("V1_c");
    via_endcap = r.nm("V1_c1");
    tgo_over_active = r.nm("TGO_a");
    nwell_tie_enclosure = r.nm("NW_e1_dig");
    nwell_to_substrate_tie = r.nm("NW_f1_digibnd");
    psd_enclosure = r.nm("pSD_c");
    psd_space = r.nm("pSD_d");
    psd_space_nwell = r.nm("pSD_d1");
    psd_area = r.area_nm2("pSD_k");
    psd_margin = ceil_to(r.nm("pSD_b") / 2, grid);
    psd_tie_enclosure = r.nm("pSD_c1");
    // a tap's pSD along its top edge, pSD.a tall on its own
    psd_strip = r.nm("pSD_a");

    // N+ diffusion keeps pSD.d from a tap's pSD, P+ diffusion keeps pSD.c
    // inside its own pSD, because a tap has none above the NWell edge
    act_side_n = std::max(ceil_to(act_space / 2, grid), r.nm("pSD_d") - psd_margin);
    act_side_p = std::max(ceil_to(act_space / 2, grid), r.nm("pSD_c"));

    // ties: one contact wide, two contacts tall, under pSD or NWell by pSD.c
    tie_width = cont + 2 * cont_active;
    tie_height = 2 * cont + cont_space + 2 * cont_active;
    tie_side = std::max(tgo_over_active, nwell_tie_enclosure);
    tie_psd_low = std::max(row.rail_width / 2, psd_margin);

    // channel edges keep the end cap plus half the poly space from the row edge
    n_bottom = endcap + ceil_to(gate_space / 2, grid);
    // pSD stops at the top edge, where a flipped tap's well tie may sit, so the
    // PMOS channel also keeps pSD.i1 from that edge
    p_top = row.height - std::max(n_bottom, r.nm("pSD_i1"));
    n_top_limit = std::min(row.psd_edge - r.nm("pSD_j1"), row.nwell_edge - r.nm("NW_d1_dig"));
    p_bottom_limit = std::max(row.psd_edge + r.nm("pSD_i1"), row.nwell_edge + r.nm("NW_c1_dig"));

    // Metal2 of a bridge covers its vias by M2.c on the sides and M2.c1 at
    // the ends, and its length between the via centres keeps M2.d
    m2_width = ceil_to(std::max(r.nm("Mn_a"), via + 2 * r.nm("Mn_c")), 2 * grid);
    m2_space = r.nm("Mn_b");
    m2_endcap = r.nm("M2_c1");
    m2_min_rise = std::max(grid, ceil_to((r.area_nm2("Mn_d") + m2_width - 1) / m2_width, grid) - via - 2 * m2_endcap);

    landing_half_x = via / 2 + via_side;
    long height = std::max(via + 2 * via_endcap, (m1_area + 2 * landing_half_x - 1) / (2 * landing_half_x));
    landing_half_y = ceil_to(height, 2 * grid) / 2;
    trunk_min_length = ceil_to((m1_area + m1_width - 1) / m1_width, grid);
    contact_margin = cont_active + cont + cont_to_gate;
}

// ---- Fixed y frame -----------------------------------------------------------

Model::Model(const Rules& rules, const Row& row, const CellSource& cell)
    : rules_(rules),
      row_(row),
      geometry_(rules, row),
      cell_(cell.folded(geometry_.n_top_limit - geometry_.n_bottom, geometry_.p_top - geometry_.p_bottom_limit,
                        rules.grid_nm())) {
    const Geometry& g = geometry_;
    const long rail_half = row.rail_width / 2;

    for (const auto& d : cell_.devices)
        if (!d.parent.empty() && d.width < rules.device_min_width(d.type))
            throw Error("cell " + cell.name + ": the fingers of " + d.parent + " are " + std::to_string(d.width) +
                        " nm wide, under the kit's minimum of " + std::to_string(rules.device_min_width(d.type)) +
                        " nm");

    for (const auto& d : cell_.devices) {
        FingerFrame frame;
        if (d.type == 'n')
            frame.active = {g.n_bottom, g.n_bottom + d.width};
        else
            frame.active = {g.p_top - d.width, g.p_top};
        for (const std::string& net : {d.source, d.drain}) {
            long lo = frame.active.lo + g.cont_active;
            long hi = frame.active.hi - g.cont_active;
            bool own_rail = (d.type == 'n' && net == "VSS") || (d.type == 'p' && net == "VDD");
            if (!own_rail) {
                // other nets keep their strap a full M1 space away from the rail
                lo = std::max(lo, rail_half + g.m1_space + g.m1_endcap);
                hi = std::min(hi, row.height - rail_half - g.m1_space - g.m1_endcap);
            }
            auto stack = outer_stack(lo, hi, g.cont, g.cont_space, row.contacts, d.type);
            if (stack.empty())
                throw Error("cell " + cell.name + ": " + d.name + " is too narrow for a contact on net " + net);
            frame.contacts[net] = stack;
            // a rail's contacts stay at the rail's end; at the other end one
            // contact leaves room for a trunk between it and the outer ones
            frame.inner[net] = own_rail ? stack : outer_stack(lo, hi, g.cont, g.cont_space, 1, d.type == 'n' ? 'p' : 'n');
        }
        frames_.push_back(frame);
    }

    // inner nodes: two diffusion terminals in one row, of equal width, and
    // nothing else on the net
    std::map<std::string, std::vector<size_t>> terminals;
    std::set<std::string> elsewhere(cell.pins.begin(), cell.pins.end());
    elsewhere.insert("VDD");
    elsewhere.insert("VSS");
    for (size_t i = 0; i < cell_.devices.size(); ++i) {
        const Device& d = cell_.devices[i];
        elsewhere.insert(d.gate);
        terminals[d.source].push_back(i);
        terminals[d.drain].push_back(i);
    }
    for (const auto& [net, on] : terminals) {
        if (elsewhere.count(net) || on.size() != 2 || on[0] == on[1]) continue;
        const Device& a = cell_.devices[on[0]];
        const Device& b = cell_.devices[on[1]];
        if (a.type == b.type && a.width == b.width) inner_[net] = {on[0], on[1]};
    }
}

// Narrowest row at its tightest column pitch: contacted ends, every gate at
// its length, as many gate pairs at Gat.b1 as the row has inner nodes, and
// the rest at the contacted pitch.
int Model::lower_bound() const {
    if (cell_.kind == "tap") return 1;
    const Geometry& g = geometry_;
    long widest = 0;
    for (char type : {'n', 'p'}) {
        long gates = 0, length = 0, inner = 0;
        for (const auto& d : cell_.devices)
            if (d.type == type) {
                ++gates;
                length += d.length;
            }
        if (gates == 0) continue;
        for (const auto& [net, pair] : inner_)
            if (cell_.devices[pair.first].type == type) ++inner;
        inner = std::min(inner, gates - 1);
        const long side = type == 'n' ? g.act_side_n : g.act_side_p;
        const long pitch = 2 * g.cont_to_gate + g.cont;
        long span = 2 * side + 2 * g.contact_margin + length + inner * g.gate_space_active +
                    (gates - 1 - inner) * pitch;
        widest = std::max(widest, span);
    }
    return static_cast<int>((widest + row_.site_width - 1) / row_.site_width);
}

Span Model::strap_span(size_t finger, const std::string& net, bool inner) const {
    const auto& stack = inner ? frames_[finger].inner.at(net) : frames_[finger].contacts.at(net);
    Span span{stack.front() - geometry_.m1_endcap, stack.back() + geometry_.cont + geometry_.m1_endcap};
    const Device& d = cell_.devices[finger];
    if (net == "VSS" && d.type == 'n') span.lo = 0;
    if (net == "VDD" && d.type == 'p') span.hi = row_.height;
    return span;
}

Span Model::tie_span(char type) const {
    const Geometry& g = geometry_;
    long lo = g.tie_psd_low + g.psd_enclosure;
    if (type == 'p') return {lo, lo + g.tie_height};
    return {row_.height - lo - g.tie_height, row_.height - lo};
}

std::vector<long> Model::tie_contacts(char type) const {
    const Geometry& g = geometry_;
    Span s = tie_span(type);
    return contact_stack(s.lo + g.cont_active, s.hi - g.cont_active, g.cont, g.cont_space, g.grid);
}

namespace {

unsigned long rlimit_count(const z3::stats& stats) {
    for (unsigned i = 0; i < stats.size(); ++i)
        if (stats.key(i) == "rlimit count")
            return stats.is_uint(i) ? static_cast<unsigned long>(stats.uint_value(i))
                                    : static_cast<unsigned long>(stats.double_value(i));
    throw Error("z3 reports no rlimit count");
}

// One incremental solver whose constraints are guarded by their group, so that
// every check carries the groups as assumptions and an unsat check names its
// core. The cell's rlimit is one budget over all checks: z3 counts a check's
// limit from where the count stands, so each check is given what is left.
class Search {
public:
    Search(z3::context& ctx, const std::string& cell, const SolveOptions& options, Solution& solution)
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

    void add(const std::string& group, const z3::expr& e) {
        auto it = guard_.find(group);
        if (it == guard_.end()) {
            it = guard_.emplace(group, ctx_.bool_const(("group." + group).c_str())).first;
            groups_.push_back(it->second);
        }
        solver_.add(z3::implies(it->second, e));
    }

    // A literal that stands for e when assumed.
    z3::expr literal(const std::string& name, const z3::expr& e) {
        z3::expr l = ctx_.bool_const(name.c_str());
        solver_.add(z3::implies(l, e));
        return l;
    }

    // sat or unsat; a check that reaches the budget is an error
    bool check(const std::vector<z3::expr>& extra, const std::string& what, bool placement_only = false) {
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
        }
        if (result == z3::unknown) exhausted(what, solver_.reason_unknown());
        // z3 looks at its limit now and then, so a check may end past it
        if (solution_.rlimit_used > budget_) exhausted(what, "past the budget");
        return result == z3::sat;
    }

    z3::model model() { return solver_.get_model(); }

    // a definition that every check keeps, outside the groups
    void define(const z3::expr& e) { solver_.add(e); }

    // group names and other literals of the last unsat core
    std::vector<std::string> core() {
        std::vector<std::string> names;
        for (const auto& e : solver_.unsat_core()) {
            std::string name = e.to_string();
            names.push_back(name.rfind("group.", 0) == 0 ? name.substr(6) : name);
        }
        return names;
    }

private:
    static bool is_routing(const std::string& literal) {
        for (const char* prefix : {"group.M1.", "group.M2.", "group.trunk", "group.pin."})
            if (literal.rfind(prefix, 0) == 0) return true;
        return false;
    }

    [[noreturn]] void exhausted(const std::string& what, const std::string& reason) {
        throw Error("cell " + cell_ + ": " + what + " undecided (" + reason + ") after " +
                    std::to_string(solution_.rlimit_used) + " of " + std::to_string(budget_) + " rlimit");
    }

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

// a net list of the layout source, where "*" stands for every net
bool names(const std::vector<std::string>& list, const std::string& net) {
    return std::find(list.begin(), list.end(), "*") != list.end() ||
           std::find(list.begin(), list.end(), net) != list.end();
}

z3::expr max_of(const z3::expr& a, const z3::expr& b) { return z3::ite(a > b, a, b); }
z3::expr min_of(const z3::expr& a, const z3::expr& b) { return z3::ite(a < b, a, b); }

}  // namespace

Solution Model::solve_tap(const SolveOptions& options) {
    const Geometry& g = geometry_;
    const long grid = g.grid;
    auto u = [grid](long nm) { return static_cast<int>(nm / grid); };
    z3::context ctx;
    Solution solution;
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

// ---- Solver ------------------------------------------------------------------

Solution Model::solve(const SolveOptions& options) {
    if (cell_.kind == "tap") return solve_tap(options);
    const Geometry& g = geometry_;
    const Row& row = row_;
    const long grid = g.grid;
    auto u = [grid](long nm) { return static_cast<int>(nm / grid); };

    z3::context ctx;
    Solution solution;
    Search search(ctx, cell_.name, options, solution);
    auto add = [&search](const std::string& group, const z3::expr& e) { search.add(group, e); };

    // ---- Nets ----------------------------------------------------------------

    std::vector<std::string> nets;
    auto net_id = [&nets](const std::string& name) {
        auto it = std::find(nets.begin(), nets.end(), name);
        if (it != nets.end()) return static_cast<int>(it - nets.begin());
        nets.push_back(name);
        return static_cast<int>(nets.size() - 1);
    };
    net_id("VSS");
    net_id("VDD");
    for (const auto& d : cell_.devices) {
        net_id(d.gate);
        net_id(d.source);
        net_id(d.drain);
    }
    std::set<std::string> pins(cell_.pins.begin(), cell_.pins.end());

    // ---- Cell width ----------------------------------------------------------

    const int site = u(row.site_width);
    z3::expr sites = ctx.int_const("sites");
    z3::expr width = sites * site;
    add("width", sites >= 1 && sites <= options.max_sites);

    const size_t count = cell_.devices.size();
    std::vector<int> row_size(2, 0);
    for (const auto& d : cell_.devices) row_size[d.type == 'p']++;

    // ---- Fingers -------------------------------------------------------------

    struct Vars {
        z3::expr pos, flip, gx, axl, axr, cl, cr, gcx, gcy, inner_left, inner_right;
    };
    // a given order: the k-th entry of a gate net is that net's k-th finger
    // in the row, and each finger is turned so that as many neighbours as
    // possible share a diffusion (first the unturned one, where two are equal)
    const bool given = !cell_.order_n.empty();
    std::vector<int> slot(count, -1), turned(count, 0);
    for (char type : {'n', 'p'}) {
        const auto& order = type == 'n' ? cell_.order_n : cell_.order_p;
        if (!given) break;
        std::vector<size_t> fingers;
        for (const auto& gate : order) {
            size_t i = 0;
            while (i < count && (slot[i] >= 0 || cell_.devices[i].type != type || cell_.devices[i].gate != gate)) ++i;
            if (i == count)
                throw Error("cell " + cell_.name + ": the " + (type == 'n' ? "nmos" : "pmos") + " order names " + gate +
                            " more often than the row has fingers on that gate");
            slot[i] = static_cast<int>(fingers.size());
            fingers.push_back(i);
        }
        if (static_cast<int>(fingers.size()) != row_size[type == 'p'])
            throw Error("cell " + cell_.name + ": the " + (type == 'n' ? "nmos" : "pmos") + " order lists " +
                        std::to_string(fingers.size()) + " fingers, but the row has " +
                        std::to_string(row_size[type == 'p']));
        auto side = [&](size_t k, int turn, bool right) {
            const Device& d = cell_.devices[fingers[k]];
            return (turn == 1) == right ? d.source : d.drain;
        };
        std::vector<std::array<int, 2>> score(fingers.size(), {0, 0});
        std::vector<std::array<int, 2>> from(fingers.size(), {0, 0});
        for (size_t k = 1; k < fingers.size(); ++k)
            for (int turn = 0; turn < 2; ++turn)
                for (int before = 0; before < 2; ++before) {
                    int value = score[k - 1][before] + (side(k - 1, before, true) == side(k, turn, false) ? 1 : 0);
                    if (before == 0 || value > score[k][turn]) {
                        score[k][turn] = value;
                        from[k][turn] = before;
                    }
                }
        int turn = score.back()[1] > score.back()[0] ? 1 : 0;
        for (size_t k = fingers.size(); k-- > 0;) {
            turned[fingers[k]] = turn;
            turn = from[k][turn];
        }
    }

    std::vector<Vars> v;
    for (size_t i = 0; i < count; ++i) {
        std::string n = cell_.devices[i].name;
        auto var = [&](const char* what) { return ctx.int_const((n + "." + what).c_str()); };
        z3::expr pos = given ? ctx.int_val(slot[i]) : var("pos");
        z3::expr flip = given ? ctx.bool_val(turned[i] == 1) : ctx.bool_const((n + ".flip").c_str());
        v.push_back({pos, flip, var("gx"), var("axl"), var("axr"), var("cl"), var("cr"), var("gcx"), var("gcy"),
                     ctx.bool_const((n + ".inner_left").c_str()), ctx.bool_const((n + ".inner_right").c_str())});
    }

    // inner nodes left uncontacted, each between its two gates in one diffusion
    std::map<std::string, z3::expr> merged;
    for (const auto& [net, pair] : inner_) merged.emplace(net, ctx.bool_const(("merged." + net).c_str()));
    auto is_merged = [&](const std::string& net) {
        auto it = merged.find(net);
        return it == merged.end() ? ctx.bool_val(false) : it->second;
    };

    auto left_net = [&](size_t i) {
        const auto& d = cell_.devices[i];
        return z3::ite(v[i].flip, ctx.int_val(net_id(d.drain)), ctx.int_val(net_id(d.source)));
    };
    auto right_net = [&](size_t i) {
        const auto& d = cell_.devices[i];
        return z3::ite(v[i].flip, ctx.int_val(net_id(d.source)), ctx.int_val(net_id(d.drain)));
    };
    // whether the left or right terminal of finger i is on a given net
    auto left_is = [&](size_t i, const std::string& net) {
        const auto& d = cell_.devices[i];
        return z3::ite(v[i].flip, ctx.bool_val(d.drain == net), ctx.bool_val(d.source == net));
    };
    auto right_is = [&](size_t i, const std::string& net) {
        const auto& d = cell_.devices[i];
        return z3::ite(v[i].flip, ctx.bool_val(d.source == net), ctx.bool_val(d.drain == net));
    };
    std::vector<z3::expr> left_contacted, right_contacted;
    for (size_t i = 0; i < count; ++i) {
        const auto& d = cell_.devices[i];
        left_contacted.push_back(z3::ite(v[i].flip, !is_merged(d.drain), !is_merged(d.source)));
        right_contacted.push_back(z3::ite(v[i].flip, !is_merged(d.source), !is_merged(d.drain)));
    }

    for (size_t i = 0; i < count; ++i) {
        const auto& d = cell_.devices[i];
        const auto& x = v[i];
        const int length = u(d.length);
        add("place.order", x.pos >= 0 && x.pos < row_size[d.type == 'p']);
        add("Cnt.c", z3::implies(left_contacted[i], x.axl + u(g.cont_active) <= x.cl));
        add("Cnt.c", z3::implies(right_contacted[i], x.cr + u(g.cont) + u(g.cont_active) <= x.axr));
        add("Cnt.f", z3::implies(left_contacted[i], x.cl + u(g.cont) + u(g.cont_to_gate) <= x.gx));
        add("Cnt.f", z3::implies(right_contacted[i], x.gx + length + u(g.cont_to_gate) <= x.cr));
        add("place.share", z3::implies(!left_contacted[i], x.cl == x.axl));
        add("place.share", z3::implies(!right_contacted[i], x.cr == x.axr));
        // only a contacted column of a net listed for it has a choice of end
        auto listed = [&](const std::string& net) { return ctx.bool_val(names(cell_.inner, net) && !is_supply(net)); };
        add("place.inner", z3::implies(!left_contacted[i] || !z3::ite(x.flip, listed(d.drain), listed(d.source)),
                                       !x.inner_left));
        add("place.inner", z3::implies(!right_contacted[i] || !z3::ite(x.flip, listed(d.source), listed(d.drain)),
                                       !x.inner_right));
        add("Act.c", x.gx - x.axl >= u(g.act_ext));
        add("Act.c", x.axr - x.gx - length >= u(g.act_ext));
        const long side = d.type == 'n' ? g.act_side_n : g.act_side_p;
        add("row.side", x.axl >= u(side) && x.axr <= width - u(side));
        const FingerFrame& frame = frames_[i];
        if (d.type == 'n')
            add("row.nband", ctx.int_val(u(frame.active.hi)) <= ctx.int_val(u(g.n_top_limit)));
        else
            add("row.pband", ctx.int_val(u(frame.active.lo)) >= ctx.int_val(u(g.p_bottom_limit)));
    }

    // ---- Order and diffusion sharing -----------------------------------------

    for (size_t i = 0; i < count; ++i) {
        for (size_t j = 0; j < count; ++j) {
            const Device& da = cell_.devices[i];
            const Device& db = cell_.devices[j];
            if (i == j || da.type != db.type) continue;
            const auto& a = v[i];
            const auto& b = v[j];
            const int la = u(da.length);
            add("place.order", a.pos != b.pos);
            add("place.order", z3::implies(a.pos < b.pos, a.gx + la <= b.gx));
            z3::expr adjacent = b.pos == a.pos + 1;

            // an inner node between the two gates, left uncontacted
            z3::expr open = ctx.bool_val(false);
            for (const auto& [net, pair] : inner_)
                if ((pair.first == i && pair.second == j) || (pair.first == j && pair.second == i))
                    open = merged.at(net) && right_is(i, net) && left_is(j, net);
            add("Gat.b1", z3::implies(adjacent && open, b.gx >= a.gx + la + u(g.gate_space_active) &&
                                                            a.axr == b.gx && b.axl == a.gx + la));

            // a contacted diffusion shared by the two; where the widths differ,
            // the step in the wider active keeps Gat.d from the narrower's poly
            z3::expr share = adjacent && !open && right_net(i) == left_net(j);
            add("place.share", z3::implies(share, a.cr == b.cl && a.inner_right == b.inner_left));
            if (da.width == db.width)
                add("place.share", z3::implies(share, a.axr <= b.gx && b.axl >= a.gx + la));
            else if (da.width > db.width)
                add("Gat.d", z3::implies(share, a.axr + u(g.poly_active) <= b.gx && b.axl >= a.gx + la));
            else
                add("Gat.d", z3::implies(share, a.axr <= b.gx && b.axl >= a.gx + la + u(g.poly_active)));
            add("Act.b", z3::implies(adjacent && right_net(i) != left_net(j), b.axl >= a.axr + u(g.act_space)));
        }
    }
    // the fingers of one device are interchangeable, so they keep their order
    for (size_t i = 0; i + 1 < count; ++i) {
        const Device& a = cell_.devices[i];
        const Device& b = cell_.devices[i + 1];
        if (!a.parent.empty() && a.parent == b.parent) add("place.fingers", v[i].pos < v[i + 1].pos);
    }

    // a mirrored layout is as good as its original: the first NMOS sits in
    // the left half of its row
    for (size_t i = 0; i < count && !given; ++i)
        if (cell_.devices[i].type == 'n') {
            add("place.mirror", 2 * v[i].pos <= row_size[0] - 1);
            break;
        }

    // an uncontacted inner node has its two devices side by side
    for (const auto& [net, pair] : inner_) {
        auto [i, j] = pair;
        add("place.share", z3::implies(merged.at(net),
                                       (v[j].pos == v[i].pos + 1 && right_is(i, net) && left_is(j, net)) ||
                                           (v[i].pos == v[j].pos + 1 && right_is(j, net) && left_is(i, net))));
    }

    // ---- Poly columns and gate contacts --------------------------------------

    std::vector<int> occurrence(count, 0);
    for (size_t i = 0; i < count && given; ++i)
        for (size_t j = 0; j < count; ++j)
            if (cell_.devices[j].type == cell_.devices[i].type && cell_.devices[j].gate == cell_.devices[i].gate &&
                slot[j] < slot[i])
                ++occurrence[i];
    // paired columns keep one left-to-right order in both rows
    std::vector<std::pair<size_t, size_t>> pairs;
    for (size_t n = 0; n < count && given; ++n)
        for (size_t p = 0; p < count; ++p)
            if (cell_.devices[n].type == 'n' && cell_.devices[p].type == 'p' &&
                cell_.devices[n].gate == cell_.devices[p].gate && occurrence[n] == occurrence[p])
                pairs.push_back({n, p});
    for (const auto& [n1, p1] : pairs)
        for (const auto& [n2, p2] : pairs)
            if (slot[n1] < slot[n2] && slot[p1] > slot[p2])
                throw Error("cell " + cell_.name + ": the given orders cross the poly columns of " +
                            cell_.devices[n1].gate + " and " + cell_.devices[n2].gate + ", which the NMOS row has as " +
                            cell_.devices[n1].gate + " before " + cell_.devices[n2].gate + " and the PMOS row the "
                            "other way round");
    std::map<std::pair<size_t, size_t>, z3::expr> align;
    for (size_t n = 0; n < count; ++n) {
        if (cell_.devices[n].type != 'n') continue;
        for (size_t p = 0; p < count; ++p) {
            if (cell_.devices[p].type != 'p' || cell_.devices[p].gate != cell_.devices[n].gate) continue;
            std::string name = "align." + cell_.devices[n].name + "." + cell_.devices[p].name;
            // a given order pairs the k-th NMOS and the k-th PMOS finger of a
            // gate net into one poly column
            z3::expr a = given ? ctx.bool_val(occurrence[n] == occurrence[p]) : ctx.bool_const(name.c_str());
            align.emplace(std::make_pair(n, p), a);
            add("poly.align", z3::implies(a, 2 * v[n].gx + u(cell_.devices[n].length) ==
                                                 2 * v[p].gx + u(cell_.devices[p].length)));
        }
    }
    std::vector<z3::expr> aligned;
    for (size_t i = 0; i < count; ++i) {
        z3::expr_vector partners(ctx);
        for (auto& [key, a] : align)
            if (key.first == i || key.second == i) partners.push_back(a);
        aligned.push_back(partners.empty() ? ctx.bool_val(false) : z3::mk_or(partners));
        if (partners.size() > 1) add("poly.align", z3::atmost(partners, 1));
    }

    // the NMOS of an aligned pair carries the gate contact; the contact sits
    // anywhere between its own diffusion and the other row, Cnt.e from every
    // active
    const int cont = u(g.cont);
    std::vector<z3::expr> has_contact;
    for (size_t i = 0; i < count; ++i) {
        const auto& d = cell_.devices[i];
        const auto& x = v[i];
        const int length = u(d.length);
        const FingerFrame& frame = frames_[i];
        z3::expr own = d.type == 'n' ? ctx.bool_val(true) : !aligned[i];
        has_contact.push_back(own);
        add("Cnt.d", z3::implies(own, x.gcx >= x.gx + u(g.cont_poly_enclosure) &&
                                          x.gcx + cont + u(g.cont_poly_enclosure) <= x.gx + length));
        add("Cnt.e", z3::implies(own, d.type == 'n' ? x.gcy >= u(frame.active.hi + g.cont_poly_active)
                                                    : x.gcy + cont + u(g.cont_poly_active) <= u(frame.active.lo)));
        add("gate.contact", z3::implies(!own, x.gcx == 0 && x.gcy == 0));
        for (auto& [key, a] : align) {
            if (key.first != i) continue;
            const auto& p = v[key.second];
            const int lp = u(cell_.devices[key.second].length);
            add("Cnt.d", z3::implies(a, x.gcx >= p.gx + u(g.cont_poly_enclosure) &&
                                            x.gcx + cont + u(g.cont_poly_enclosure) <= p.gx + lp));
            add("Cnt.e", z3::implies(a, x.gcy + cont + u(g.cont_poly_active) <= u(frames_[key.second].active.lo)));
        }
        for (size_t k = 0; k < count; ++k) {
            if (k == i) continue;
            const Span& act = frames_[k].active;
            // a diffusion of the own row no wider than the own one is passed
            // in y already
            if (cell_.devices[k].type == d.type && cell_.devices[k].width <= d.width) continue;
            const int e = u(g.cont_poly_active);
            add("Cnt.e", z3::implies(own, x.gcx + cont + e <= v[k].axl || v[k].axr + e <= x.gcx ||
                                              x.gcy + cont + e <= u(act.lo) || u(act.hi) + e <= x.gcy));
        }
    }

    // reach of each poly column into the gap: an aligned column crosses it, an
    // NMOS column ends at its contact's poly pad, a PMOS column starts there
    const int pad = u(g.cont_poly_enclosure);
    const int big = u(row.height) * 4;
    std::vector<z3::expr> poly_top, poly_bottom;
    for (size_t i = 0; i < count; ++i) {
        const auto& d = cell_.devices[i];
        const FingerFrame& frame = frames_[i];
        if (d.type == 'n') {
            poly_bottom.push_back(ctx.int_val(u(frame.active.lo - g.endcap)));
            poly_top.push_back(z3::ite(aligned[i], ctx.int_val(big), v[i].gcy + cont + pad));
        } else {
            poly_bottom.push_back(z3::ite(aligned[i], ctx.int_val(-big), v[i].gcy - pad));
            poly_top.push_back(ctx.int_val(u(frame.active.hi + g.endcap)));
        }
    }
    for (size_t a = 0; a < count; ++a) {
        for (size_t b = 0; b < count; ++b) {
            const Device& da = cell_.devices[a];
            const Device& db = cell_.devices[b];
            if (da.type == db.type) continue;
            const int la = u(da.length);
            // a column that reaches into the other row keeps Gat.d from its actives
            const Span& act = frames_[b].active;
            z3::expr reach = da.type == 'n' ? poly_top[a] + u(g.poly_active) <= u(act.lo)
                                            : u(act.hi) + u(g.poly_active) <= poly_bottom[a];
            // (an aligned column is the other row's gate there, spaced by that row)
            add("Gat.d", aligned[a] || v[a].gx + la + u(g.poly_active) <= v[b].axl ||
                             v[b].axr + u(g.poly_active) <= v[a].gx || reach);
            if (da.type != 'n') continue;
            // unaligned N and P columns meet in the gap: apart in x, or in y
            auto it = align.find({a, b});
            z3::expr together = it == align.end() ? ctx.bool_val(false) : it->second;
            const int lb = u(db.length);
            z3::expr apart = v[a].gx + la + u(g.gate_space) <= v[b].gx || v[b].gx + lb + u(g.gate_space) <= v[a].gx ||
                             poly_top[a] + u(g.gate_space) <= poly_bottom[b];
            add("Gat.b", z3::implies(!together, apart));
        }
    }

    // ---- Metal1 shapes -------------------------------------------------------

    struct Rect {
        z3::expr net, present, xlo, xhi, ylo, yhi;
        bool rail;
        char row = 0;    // 'n' or 'p' for a diffusion strap, or a gate contact inside that row's poly
        int trunk = -1;  // index into trunk_tracks
    };
    std::vector<Rect> rects;
    std::vector<z3::expr> trunk_tracks;
    auto track_y = [&](const z3::expr& k) { return k * u(row.m1_pitch); };

    // Each signal net has a trunk on one Metal1 track, and may have a second
    // trunk on another track, joined to the first by Metal2 on one site's
    // vertical track. An uncontacted inner node has neither.
    struct Trunk {
        std::string net;
        z3::expr present, track, left, right, landing;
        z3::expr bridge, track2, left2, right2, via_site;
    };
    std::vector<Trunk> trunks;
    std::map<std::string, size_t> trunk_of;
    struct Reach {
        z3::expr on, lo, hi;  // a piece of the net on a trunk, and its extent in x
        bool large;           // meets M1.d on its own
        z3::expr second;      // on the second trunk
    };
    std::map<std::string, std::vector<Reach>> reaches;
    z3::expr wire = ctx.int_val(0);
    const int half_x = u(g.landing_half_x);
    const int half_y = u(g.landing_half_y);
    const int half_wire = u(g.m1_width / 2);
    for (const auto& name : nets) {
        if (is_supply(name)) continue;
        auto var = [&](const char* what) { return ctx.int_const(("trunk." + name + "." + what).c_str()); };
        Trunk t{name,         !is_merged(name), var("k"),  var("l"),  var("r"), var("site"),
                ctx.bool_const(("bridge." + name).c_str()), var("k2"), var("l2"), var("r2"), var("via")};
        add("trunk", t.track >= row.m1_first && t.track <= row.m1_last);
        add("trunk", z3::implies(!t.present, t.track == row.m1_first && t.left == 0 && t.right == 0));
        add("trunk", t.left <= t.right);
        if (pins.count(name)) {
            z3::expr centre = t.landing * site + u(row.m2_offset);
            add("pin.access", t.landing >= 0 && t.landing < sites);
            add("pin.access", t.left <= centre - half_x && t.right >= centre + half_x);
            rects.push_back({ctx.int_val(net_id(name)), ctx.bool_val(true), centre - half_x, centre + half_x,
                             track_y(t.track) - half_y, track_y(t.track) + half_y, false});
            reaches[name].push_back({ctx.bool_val(true), centre - half_x, centre + half_x, true, ctx.bool_val(false)});
        } else {
            add("trunk", t.landing == 0);
        }
        const int index = static_cast<int>(trunk_tracks.size());
        trunk_tracks.push_back(t.track);
        trunk_tracks.push_back(t.track2);
        rects.push_back({ctx.int_val(net_id(name)), t.present, t.left, t.right, track_y(t.track) - half_wire,
                         track_y(t.track) + half_wire, false, 0, index});

        // the bridge: a Via1 landing on each trunk at one site's centre
        z3::expr x = t.via_site * site + u(row.m2_offset);
        add("M2.bridge", z3::implies(t.bridge, t.present));
        if (!names(cell_.metal2, name)) add("M2.bridge", !t.bridge);
        add("M2.bridge", z3::implies(!t.bridge, t.track2 == row.m1_first && t.left2 == 0 && t.right2 == 0 &&
                                                    t.via_site == 0));
        add("M2.bridge", z3::implies(t.bridge, t.track2 >= row.m1_first && t.track2 <= row.m1_last &&
                                                   t.via_site >= 0 && t.via_site < sites && t.left2 <= t.right2));
        z3::expr rise = z3::ite(t.track2 > t.track, t.track2 - t.track, t.track - t.track2) * u(row.m1_pitch);
        add("M2.d", z3::implies(t.bridge, rise >= u(g.m2_min_rise)));
        for (int second = 0; second < 2; ++second) {
            z3::expr k = second ? t.track2 : t.track;
            z3::expr lo = second ? t.left2 : t.left;
            z3::expr hi = second ? t.right2 : t.right;
            add("M2.bridge", z3::implies(t.bridge, lo <= x - half_x && hi >= x + half_x));
            rects.push_back({ctx.int_val(net_id(name)), t.bridge, x - half_x, x + half_x, track_y(k) - half_y,
                             track_y(k) + half_y, false});
            reaches[name].push_back({t.bridge, x - half_x, x + half_x, true, ctx.bool_val(second == 1)});
        }
        rects.push_back({ctx.int_val(net_id(name)), t.bridge, t.left2, t.right2, track_y(t.track2) - half_wire,
                         track_y(t.track2) + half_wire, false, 0, index + 1});
        wire = wire + (t.right - t.left) + (t.right2 - t.left2) + z3::ite(t.bridge, rise + site, ctx.int_val(0));
        trunk_of[name] = trunks.size();
        trunks.push_back(t);
    }
    auto has_bridge = [&](const std::string& net) {
        return is_supply(net) ? ctx.bool_val(false) : trunks[trunk_of.at(net)].bridge;
    };
    auto trunk_track = [&](const std::string& net, const z3::expr& second) {
        const Trunk& t = trunks[trunk_of.at(net)];
        return z3::ite(second, t.track2, t.track);
    };

    // straps over diffusion contacts, reaching a rail or a trunk of the net
    std::vector<z3::expr> strap_second;  // two per finger, left and right
    for (size_t i = 0; i < count; ++i) {
        const auto& d = cell_.devices[i];
        for (int side = 0; side < 2; ++side) {
            const std::string& plain = side == 0 ? d.source : d.drain;
            const std::string& flipped = side == 0 ? d.drain : d.source;
            z3::expr second = ctx.bool_const((d.name + (side == 0 ? ".left2" : ".right2")).c_str());
            strap_second.push_back(second);
            add("M2.bridge", z3::implies(second, z3::ite(v[i].flip, has_bridge(flipped), has_bridge(plain))));
            z3::expr inner = side == 0 ? v[i].inner_left : v[i].inner_right;
            auto reach = [&](const std::string& net) {
                Span out = strap_span(i, net);
                Span in = strap_span(i, net, true);
                z3::expr lo = z3::ite(inner, ctx.int_val(u(in.lo)), ctx.int_val(u(out.lo)));
                z3::expr hi = z3::ite(inner, ctx.int_val(u(in.hi)), ctx.int_val(u(out.hi)));
                if (!is_supply(net)) {
                    z3::expr k = trunk_track(net, second);
                    lo = min_of(track_y(k) - half_wire, lo);
                    hi = max_of(track_y(k) + half_wire, hi);
                }
                return std::make_pair(lo, hi);
            };
            auto [plo, phi] = reach(plain);
            auto [flo, fhi] = reach(flipped);
            z3::expr column = side == 0 ? v[i].cl : v[i].cr;
            z3::expr net = side == 0 ? left_net(i) : right_net(i);
            z3::expr present = side == 0 ? left_contacted[i] : right_contacted[i];
            rects.push_back({net, present, column, column + cont, z3::ite(v[i].flip, flo, plo),
                             z3::ite(v[i].flip, fhi, phi), false, d.type});
            for (const std::string& candidate : {plain, flipped}) {
                if (is_supply(candidate)) continue;
                const Trunk& t = trunks[trunk_of.at(candidate)];
                z3::expr on = present && net == net_id(candidate);
                add("trunk", z3::implies(on && !second, t.left <= column && t.right >= column + cont));
                add("trunk", z3::implies(on && second, t.left2 <= column && t.right2 >= column + cont));
                Span own = strap_span(i, candidate);
                bool large = g.cont * (own.hi - own.lo) >= g.m1_area;
                reaches[candidate].push_back({on, column, column + cont, large, second});
            }
        }
    }

    // gate contacts, each joined to a trunk of its net by a strap in y
    std::vector<z3::expr> gate_second;
    for (size_t i = 0; i < count; ++i) {
        const auto& d = cell_.devices[i];
        const Trunk& t = trunks[trunk_of.at(d.gate)];
        z3::expr second = ctx.bool_const((d.name + ".gate2").c_str());
        gate_second.push_back(second);
        add("M2.bridge", z3::implies(second, t.bridge && has_contact[i]));
        add("trunk", z3::implies(has_contact[i] && !second, t.left <= v[i].gcx && t.right >= v[i].gcx + cont));
        add("trunk", z3::implies(has_contact[i] && second, t.left2 <= v[i].gcx && t.right2 >= v[i].gcx + cont));
        reaches[d.gate].push_back({has_contact[i], v[i].gcx, v[i].gcx + cont, false, second});
        z3::expr k = trunk_track(d.gate, second);
        z3::expr lo = min_of(v[i].gcy - u(g.m1_endcap), track_y(k) - half_wire);
        z3::expr hi = max_of(v[i].gcy + cont + u(g.m1_endcap), track_y(k) + half_wire);
        rects.push_back({ctx.int_val(net_id(d.gate)), has_contact[i], v[i].gcx, v[i].gcx + cont, lo, hi, false,
                         d.type});
    }

    // each trunk ends at the outermost pieces it joins, so that its length is
    // set by the placement alone
    for (const auto& t : trunks) {
        for (int second = 0; second < 2; ++second) {
            z3::expr_vector at_left(ctx), at_right(ctx), large(ctx);
            z3::expr lo = second ? t.left2 : t.left;
            z3::expr hi = second ? t.right2 : t.right;
            for (const auto& r : reaches[t.net]) {
                z3::expr on = r.on && (second ? r.second : !r.second);
                at_left.push_back(on && lo == r.lo);
                at_right.push_back(on && hi == r.hi);
                if (r.large) large.push_back(on);
            }
            z3::expr used = second ? t.bridge : t.present;
            add("trunk", z3::implies(used, z3::mk_or(at_left) && z3::mk_or(at_right)));

            // the trunk's Metal1 meets M1.d by its length or one large piece
            z3::expr area = hi - lo >= u(g.trunk_min_length);
            if (!large.empty()) area = area || z3::mk_or(large);
            add("M1.d", z3::implies(used, area));
        }
    }

    // rails
    const int rail_half = u(row.rail_width / 2);
    rects.push_back({ctx.int_val(net_id("VSS")), ctx.bool_val(true), ctx.int_val(0), width,
                     ctx.int_val(-rail_half), ctx.int_val(rail_half), true});
    rects.push_back({ctx.int_val(net_id("VDD")), ctx.bool_val(true), ctx.int_val(0), width,
                     ctx.int_val(u(row.height) - rail_half), ctx.int_val(u(row.height) + rail_half), true});

    // ---- Metal1 spacing ------------------------------------------------------

    const int space = u(g.m1_space);
    const int solid = u(g.m1_width);
    for (size_t a = 0; a < rects.size(); ++a) {
        const Rect& r = rects[a];
        if (!r.rail)
            add("M1.side", z3::implies(r.present, r.xlo >= u(g.m1_space / 2) && r.xhi <= width - u(g.m1_space / 2)));
        for (size_t b = a + 1; b < rects.size(); ++b) {
            const Rect& s = rects[b];
            if (r.rail && s.rail) continue;
            // Within one row, straps are a shared column of one net or lie
            // at least Act.b + 2 Cnt.c apart, and a gate contact keeps Cnt.d
            // inside its poly, which keeps Cnt.f from every strap and
            // Gat.b1 from every other column. The placement holds these.
            if (r.row && r.row == s.row) continue;
            // trunks on different tracks are a pitch apart
            if (r.trunk >= 0 && s.trunk >= 0) {
                add("M1.b", z3::implies(r.present && s.present,
                                        trunk_tracks[r.trunk] != trunk_tracks[s.trunk] || r.xhi + space <= s.xlo ||
                                            s.xhi + space <= r.xlo));
                continue;
            }
            z3::expr apart = r.xhi + space <= s.xlo || s.xhi + space <= r.xlo || r.yhi + space <= s.ylo ||
                             s.yhi + space <= r.ylo;
            // overlapping pieces of one net must share a full wire width in x or y,
            // because a corner overlap leaves a neck narrower than M1.a
            z3::expr overlap = r.xlo < s.xhi && s.xlo < r.xhi && r.ylo < s.yhi && s.ylo < r.yhi;
            z3::expr wide = (r.xlo + solid <= s.xhi && s.xlo + solid <= r.xhi) ||
                            (r.ylo + solid <= s.yhi && s.ylo + solid <= r.yhi);
            z3::expr joined = overlap && wide;
            add("M1.b", z3::implies(r.present && s.present, apart || (r.net == s.net && joined)));
        }
    }

    // ---- Metal2 spacing ------------------------------------------------------

    // bridges on one site's track keep M2.b in y; on different tracks they
    // are a site apart
    const int m2_reach = u(g.via / 2 + g.m2_endcap);
    for (size_t a = 0; a < trunks.size(); ++a)
        for (size_t b = a + 1; b < trunks.size(); ++b) {
            const Trunk& p = trunks[a];
            const Trunk& q = trunks[b];
            auto low = [&](const Trunk& t) { return track_y(min_of(t.track, t.track2)) - m2_reach; };
            auto high = [&](const Trunk& t) { return track_y(max_of(t.track, t.track2)) + m2_reach; };
            add("M2.b", z3::implies(p.bridge && q.bridge, p.via_site != q.via_site ||
                                                              high(p) + u(g.m2_space) <= low(q) ||
                                                              high(q) + u(g.m2_space) <= low(p)));
        }

    // ---- Solve ---------------------------------------------------------------

    solution.lower_bound = lower_bound();
    // a start given in the layout source leaves the narrower widths unchecked
    solution.start = std::max(solution.lower_bound, cell_.start_sites);
    // facts of a placement, held in the bisection
    std::vector<z3::expr> facts;
    for (size_t i = 0; i < count && !given; ++i)
        for (size_t j = i + 1; j < count; ++j)
            if (cell_.devices[i].type == cell_.devices[j].type) {
                z3::expr order = ctx.bool_const(("order." + cell_.devices[i].name + "." + cell_.devices[j].name).c_str());
                search.define(order == (v[i].pos < v[j].pos));
                facts.push_back(order);
            }
    for (size_t i = 0; i < count && !given; ++i) facts.push_back(v[i].flip);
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
        f.position = static_cast<int>(value(v[i].pos));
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
