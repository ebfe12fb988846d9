// -----------------------------------------------------------------------------
// model.cpp   z3 placement and routing model of one cell
// -----------------------------------------------------------------------------
#include "model.hpp"

#include <algorithm>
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

    landing_half_x = via / 2 + via_side;
    long height = std::max(via + 2 * via_endcap, (m1_area + 2 * landing_half_x - 1) / (2 * landing_half_x));
    landing_half_y = ceil_to(height, 2 * grid) / 2;
    trunk_min_length = ceil_to((m1_area + m1_width - 1) / m1_width, grid);
}

// ---- Fixed y frame -----------------------------------------------------------

Model::Model(const Rules& rules, const Row& row, const CellSource& cell)
    : rules_(rules), row_(row), cell_(cell), geometry_(rules, row) {
    const Geometry& g = geometry_;
    const long rail_half = row.rail_width / 2;
    long n_top = g.n_bottom;
    long p_bottom = g.p_top;

    for (const auto& d : cell.devices) {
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
            auto stack = contact_stack(lo, hi, g.cont, g.cont_space, g.grid);
            if (stack.empty())
                throw Error("cell " + cell.name + ": " + d.name + " is too narrow for a contact on net " + net);
            frame.contacts[net] = stack;
        }
        if (d.type == 'n') n_top = std::max(n_top, frame.active.hi);
        if (d.type == 'p') p_bottom = std::min(p_bottom, frame.active.lo);
        frames_.push_back(frame);
    }

    // gate contacts sit on Metal1 tracks between the rows
    for (int k = row.m1_first; k <= row.m1_last; ++k) {
        long y = row.track_y(k);
        if (y - g.cont / 2 < n_top + g.cont_poly_active) continue;
        if (y + g.cont / 2 > p_bottom - g.cont_poly_active) continue;
        if (gate_track_high_ < gate_track_low_) gate_track_low_ = k;
        gate_track_high_ = k;
    }
    if (gate_track_low_ == 0 && gate_track_high_ < 0) gate_track_low_ = 1;
}

Span Model::strap_span(size_t finger, const std::string& net) const {
    const auto& stack = frames_[finger].contacts.at(net);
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

void seed_solvers(unsigned seed) {
    z3::set_param("smt.random_seed", static_cast<int>(seed));
    z3::set_param("sat.random_seed", static_cast<int>(seed));
}

unsigned long rlimit_count(const z3::stats& stats) {
    for (unsigned i = 0; i < stats.size(); ++i)
        if (stats.key(i) == "rlimit count")
            return stats.is_uint(i) ? static_cast<unsigned long>(stats.uint_value(i))
                                    : static_cast<unsigned long>(stats.double_value(i));
    return 0UL;
}

// Solve with tracked groups first, so that an unsat model names its core, and
// then optimise the same constraints lexicographically.
z3::model settle(z3::context& ctx, const std::string& cell,
                 const std::vector<std::pair<std::string, z3::expr>>& hard,
                 const std::vector<z3::expr>& objectives, const SolveOptions& options, Solution& solution) {
    solution.rlimit_limit = options.rlimit;
    z3::params params(ctx);
    params.set("rlimit", static_cast<unsigned>(options.rlimit));
    params.set("random_seed", options.seed);

    z3::solver solver(ctx);
    solver.set(params);
    std::map<std::string, z3::expr> guard;
    z3::expr_vector assumptions(ctx);
    for (auto& [group, e] : hard) {
        if (!guard.count(group)) {
            guard.emplace(group, ctx.bool_const(("group." + group).c_str()));
            assumptions.push_back(guard.at(group));
        }
        solver.add(z3::implies(guard.at(group), e));
    }
    z3::check_result first = solver.check(assumptions);
    solution.rlimit_used += rlimit_count(solver.statistics());
    if (first == z3::unsat) {
        std::string core;
        for (const auto& e : solver.unsat_core()) {
            std::string name = e.to_string();
            core += (core.empty() ? "" : ", ") + name.substr(6);
        }
        throw Error("cell " + cell + ": model is unsat; core groups: " + core);
    }
    if (first != z3::sat)
        throw Error("cell " + cell + ": model undecided (" + solver.reason_unknown() + ") after " +
                    std::to_string(solution.rlimit_used) + " of " + std::to_string(options.rlimit) + " rlimit");

    unsigned long left = options.rlimit > solution.rlimit_used ? options.rlimit - solution.rlimit_used : 1;
    z3::params opt_params(ctx);
    opt_params.set("rlimit", static_cast<unsigned>(left));
    opt_params.set("priority", ctx.str_symbol("lex"));
    z3::optimize opt(ctx);
    opt.set(opt_params);
    for (auto& [group, e] : hard) opt.add(e);
    for (const auto& e : objectives) opt.minimize(e);
    z3::check_result best = opt.check();
    solution.rlimit_used += rlimit_count(opt.statistics());
    if (best != z3::sat)
        throw Error("cell " + cell + ": optimum undecided (" + std::string(Z3_optimize_get_reason_unknown(ctx, opt)) + ") after " +
                    std::to_string(solution.rlimit_used) + " of " + std::to_string(options.rlimit) + " rlimit");
    return opt.get_model();
}

}  // namespace

Solution Model::solve_tap(const SolveOptions& options) {
    const Geometry& g = geometry_;
    const long grid = g.grid;
    auto u = [grid](long nm) { return static_cast<int>(nm / grid); };
    seed_solvers(options.seed);
    z3::context ctx;

    std::vector<std::pair<std::string, z3::expr>> hard;
    auto add = [&hard](const std::string& group, const z3::expr& e) { hard.emplace_back(group, e); };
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
    add("Act.d", ctx.int_val(static_cast<int64_t>(g.tie_width) * g.tie_height) >=
                     ctx.int_val(static_cast<int64_t>(rules_.area_nm2("Act_d"))));

    z3::expr off_centre = 2 * tie + tie_w - width;
    std::vector<z3::expr> objectives{sites, z3::ite(off_centre < 0, -off_centre, off_centre), tie};
    Solution solution;
    z3::model m = settle(ctx, cell_.name, hard, objectives, options, solution);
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

    seed_solvers(options.seed);
    z3::context ctx;

    std::vector<std::pair<std::string, z3::expr>> hard;
    auto add = [&hard](const std::string& group, const z3::expr& e) { hard.emplace_back(group, e); };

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
        z3::expr pos, flip, gx, axl, axr, cl, cr, gk, gcx;
    };
    std::vector<Vars> v;
    std::vector<z3::expr> tie_break;
    for (size_t i = 0; i < count; ++i) {
        std::string n = cell_.devices[i].name;
        Vars x{ctx.int_const((n + ".pos").c_str()),   ctx.bool_const((n + ".flip").c_str()),
               ctx.int_const((n + ".gx").c_str()),    ctx.int_const((n + ".axl").c_str()),
               ctx.int_const((n + ".axr").c_str()),   ctx.int_const((n + ".cl").c_str()),
               ctx.int_const((n + ".cr").c_str()),    ctx.int_const((n + ".gk").c_str()),
               ctx.int_const((n + ".gcx").c_str())};
        v.push_back(x);
        tie_break.push_back(x.pos);
        tie_break.push_back(z3::ite(x.flip, ctx.int_val(1), ctx.int_val(0)));
        tie_break.push_back(x.gx);
        tie_break.push_back(x.axl);
        tie_break.push_back(x.axr);
        tie_break.push_back(x.cl);
        tie_break.push_back(x.cr);
        tie_break.push_back(x.gk);
        tie_break.push_back(x.gcx);
    }

    auto left_net = [&](size_t i) {
        const auto& d = cell_.devices[i];
        return z3::ite(v[i].flip, ctx.int_val(net_id(d.drain)), ctx.int_val(net_id(d.source)));
    };
    auto right_net = [&](size_t i) {
        const auto& d = cell_.devices[i];
        return z3::ite(v[i].flip, ctx.int_val(net_id(d.source)), ctx.int_val(net_id(d.drain)));
    };

    for (size_t i = 0; i < count; ++i) {
        const auto& d = cell_.devices[i];
        const auto& x = v[i];
        const int length = u(d.length);
        add("place.order", x.pos >= 0 && x.pos < row_size[d.type == 'p']);
        add("Cnt.c", x.axl + u(g.cont_active) <= x.cl);
        add("Cnt.c", x.cr + u(g.cont) + u(g.cont_active) <= x.axr);
        add("Cnt.f", x.cl + u(g.cont) + u(g.cont_to_gate) <= x.gx);
        add("Cnt.f", x.gx + length + u(g.cont_to_gate) <= x.cr);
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
            if (i == j || cell_.devices[i].type != cell_.devices[j].type) continue;
            const auto& a = v[i];
            const auto& b = v[j];
            add("place.order", a.pos != b.pos);
            add("place.order", z3::implies(a.pos < b.pos, a.cr <= b.cl));
            z3::expr adjacent = b.pos == a.pos + 1;
            bool same_width = cell_.devices[i].width == cell_.devices[j].width;
            z3::expr share = same_width ? (right_net(i) == left_net(j)) : ctx.bool_val(false);
            add("place.share",
                z3::implies(adjacent && share, a.cr == b.cl && a.axr <= b.gx && b.axl >= a.gx + u(cell_.devices[i].length)));
            add("Act.b", z3::implies(adjacent && !share, b.axl >= a.axr + u(g.act_space)));
        }
    }

    // ---- Poly columns --------------------------------------------------------

    std::map<std::pair<size_t, size_t>, z3::expr> align;
    for (size_t n = 0; n < count; ++n) {
        if (cell_.devices[n].type != 'n') continue;
        for (size_t p = 0; p < count; ++p) {
            if (cell_.devices[p].type != 'p' || cell_.devices[p].gate != cell_.devices[n].gate) continue;
            std::string name = "align." + cell_.devices[n].name + "." + cell_.devices[p].name;
            z3::expr a = ctx.bool_const(name.c_str());
            align.emplace(std::make_pair(n, p), a);
            tie_break.push_back(z3::ite(a, ctx.int_val(0), ctx.int_val(1)));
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

    auto track_y = [&](const z3::expr& k) { return k * u(row.m1_pitch); };
    std::vector<z3::expr> has_contact;
    for (size_t i = 0; i < count; ++i) {
        const auto& d = cell_.devices[i];
        const auto& x = v[i];
        const int length = u(d.length);
        z3::expr own = d.type == 'n' ? ctx.bool_val(true) : !aligned[i];
        has_contact.push_back(own);
        add("gate.track", z3::implies(own, x.gk >= gate_track_low_ && x.gk <= gate_track_high_));
        add("gate.track", z3::implies(!own, x.gk == 0 && x.gcx == 0));
        add("Cnt.d", z3::implies(own, x.gcx >= x.gx + u(g.cont_poly_enclosure) &&
                                          x.gcx + u(g.cont) + u(g.cont_poly_enclosure) <= x.gx + length));
        for (auto& [key, a] : align) {
            if (key.first != i) continue;
            const auto& p = v[key.second];
            const int lp = u(cell_.devices[key.second].length);
            add("Cnt.d", z3::implies(a, x.gcx >= p.gx + u(g.cont_poly_enclosure) &&
                                            x.gcx + u(g.cont) + u(g.cont_poly_enclosure) <= p.gx + lp));
        }
    }

    // unaligned N and P columns meet in the gap: apart in x, or in y
    const int big = u(row.height) * 4;
    for (size_t n = 0; n < count; ++n) {
        if (cell_.devices[n].type != 'n') continue;
        for (size_t p = 0; p < count; ++p) {
            if (cell_.devices[p].type != 'p') continue;
            auto it = align.find({n, p});
            z3::expr together = it == align.end() ? ctx.bool_val(false) : it->second;
            z3::expr top = z3::ite(aligned[n], ctx.int_val(big),
                                   track_y(v[n].gk) + u(g.cont / 2 + g.cont_poly_enclosure));
            z3::expr bottom = z3::ite(aligned[p], ctx.int_val(-big),
                                      track_y(v[p].gk) - u(g.cont / 2 + g.cont_poly_enclosure));
            int ln = u(cell_.devices[n].length);
            int lp = u(cell_.devices[p].length);
            z3::expr apart = v[n].gx + ln + u(g.gate_space) <= v[p].gx ||
                             v[p].gx + lp + u(g.gate_space) <= v[n].gx ||
                             top + u(g.gate_space) <= bottom;
            add("Gat.b", z3::implies(!together, apart));
        }
    }

    // ---- Metal1 shapes -------------------------------------------------------

    struct Rect {
        z3::expr net, present, xlo, xhi, ylo, yhi;
        bool rail;
    };
    std::vector<Rect> rects;

    // trunks of signal nets
    struct Trunk {
        std::string net;
        z3::expr track, left, right, landing;
    };
    std::vector<Trunk> trunks;
    std::map<std::string, size_t> trunk_of;
    z3::expr wire = ctx.int_val(0);
    for (const auto& name : nets) {
        if (is_supply(name)) continue;
        Trunk t{name, ctx.int_const(("trunk." + name + ".k").c_str()),
                ctx.int_const(("trunk." + name + ".l").c_str()), ctx.int_const(("trunk." + name + ".r").c_str()),
                ctx.int_const(("trunk." + name + ".site").c_str())};
        add("trunk", t.track >= row.m1_first && t.track <= row.m1_last);
        if (pins.count(name)) {
            z3::expr centre = t.landing * site + u(row.m2_offset);
            add("pin.access", t.landing >= 0 && t.landing < sites);
            add("pin.access", t.left <= centre - u(g.landing_half_x) && t.right >= centre + u(g.landing_half_x));
            rects.push_back({ctx.int_val(net_id(name)), ctx.bool_val(true), centre - u(g.landing_half_x),
                             centre + u(g.landing_half_x), track_y(t.track) - u(g.landing_half_y),
                             track_y(t.track) + u(g.landing_half_y), false});
        } else {
            add("trunk", t.landing == 0);
            add("M1.d", t.right - t.left >= u(g.trunk_min_length));
        }
        rects.push_back({ctx.int_val(net_id(name)), ctx.bool_val(true), t.left, t.right,
                         track_y(t.track) - u(g.m1_width / 2), track_y(t.track) + u(g.m1_width / 2), false});
        wire = wire + (t.right - t.left);
        tie_break.push_back(t.track);
        tie_break.push_back(t.left);
        tie_break.push_back(t.right);
        tie_break.push_back(t.landing);
        trunk_of[name] = trunks.size();
        trunks.push_back(t);
    }

    // straps over diffusion contacts, reaching a rail or the net's trunk
    for (size_t i = 0; i < count; ++i) {
        const auto& d = cell_.devices[i];
        for (int side = 0; side < 2; ++side) {
            const std::string& plain = side == 0 ? d.source : d.drain;
            const std::string& flipped = side == 0 ? d.drain : d.source;
            auto reach = [&](const std::string& net) {
                Span s = strap_span(i, net);
                z3::expr lo = ctx.int_val(u(s.lo));
                z3::expr hi = ctx.int_val(u(s.hi));
                if (!is_supply(net)) {
                    const Trunk& t = trunks[trunk_of.at(net)];
                    z3::expr tlo = track_y(t.track) - u(g.m1_width / 2);
                    z3::expr thi = track_y(t.track) + u(g.m1_width / 2);
                    lo = z3::ite(tlo < lo, tlo, lo);
                    hi = z3::ite(thi > hi, thi, hi);
                }
                return std::make_pair(lo, hi);
            };
            auto [plo, phi] = reach(plain);
            auto [flo, fhi] = reach(flipped);
            z3::expr column = side == 0 ? v[i].cl : v[i].cr;
            z3::expr net = side == 0 ? left_net(i) : right_net(i);
            rects.push_back({net, ctx.bool_val(true), column, column + u(g.cont), z3::ite(v[i].flip, flo, plo),
                             z3::ite(v[i].flip, fhi, phi), false});
            for (const std::string& candidate : {plain, flipped}) {
                if (is_supply(candidate)) continue;
                const Trunk& t = trunks[trunk_of.at(candidate)];
                add("trunk", z3::implies(net == net_id(candidate), t.left <= column && t.right >= column + u(g.cont)));
            }
        }
    }

    // gate contacts on their net's trunk
    for (size_t i = 0; i < count; ++i) {
        const auto& d = cell_.devices[i];
        const Trunk& t = trunks[trunk_of.at(d.gate)];
        add("trunk", z3::implies(has_contact[i], v[i].gk == t.track && t.left <= v[i].gcx &&
                                                     t.right >= v[i].gcx + u(g.cont)));
        rects.push_back({ctx.int_val(net_id(d.gate)), has_contact[i], v[i].gcx, v[i].gcx + u(g.cont),
                         track_y(v[i].gk) - u(g.cont / 2 + g.m1_endcap),
                         track_y(v[i].gk) + u(g.cont / 2 + g.m1_endcap), false});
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

    // ---- Solve ---------------------------------------------------------------

    Solution solution;
    std::vector<z3::expr> objectives{sites, wire};
    objectives.insert(objectives.end(), tie_break.begin(), tie_break.end());
    z3::model m = settle(ctx, cell_.name, hard, objectives, options, solution);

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
        f.gate_contact = truth(has_contact[i]);
        f.gate_track = static_cast<int>(value(v[i].gk));
        f.gate_contact_x = value(v[i].gcx) * grid;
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
        place.track = static_cast<int>(value(t.track));
        place.left = value(t.left) * grid;
        place.right = value(t.right) * grid;
        place.pin = pins.count(t.net) > 0;
        place.landing_site = static_cast<int>(value(t.landing));
        solution.trunks.push_back(place);
    }
    return solution;
}

}  // namespace onset
