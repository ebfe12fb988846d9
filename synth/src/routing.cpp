// -----------------------------------------------------------------------------
// routing.cpp   Routing constraints of Metal1 and Metal2
// -----------------------------------------------------------------------------
#include "build.hpp"

#include <map>
#include <tuple>

namespace onset {

namespace {

long floor_div(long a, long b) { return a >= 0 ? a / b : -((-a + b - 1) / b); }
long ceil_div(long a, long b) { return -floor_div(-a, b); }

// One Metal1 track choice in order encoding: above[m] is "track > first + m".
struct Ladder {
    int first = 0, last = 0;
    std::vector<z3::expr> above;
};

// A y value: a constant, or the y of a track plus an offset (all in grid units).
struct Edge {
    int ladder = -1;
    long value = 0;
};

// One way a shape's y extent may lie, under its guard.
struct Alternative {
    z3::expr guard;
    Edge lo, hi;
};

// A shape's y extent is the hull of its parts; each part is one of its
// alternatives, or absent where no guard holds.
using Part = std::vector<Alternative>;

struct Shape {
    std::vector<std::pair<int, z3::expr>> nets;  // net id under its guard
    z3::expr present, xlo, xhi;
    std::vector<Part> parts;
    bool rail = false;
    char row = 0;    // 'n' or 'p' for a diffusion strap, or a gate contact inside that row's poly
    int trunk = -1;  // ladder of a trunk
};

class Tracks {
public:
    Tracks(z3::context& ctx, Search& search, long pitch) : ctx_(ctx), search_(search), pitch_(pitch) {}

    int make(const std::string& name, int first, int last) {
        Ladder l;
        l.first = first;
        l.last = last;
        for (int k = first + 1; k <= last; ++k) {
            l.above.push_back(ctx_.bool_const((name + ".above" + std::to_string(k)).c_str()));
            if (l.above.size() > 1) search_.define(z3::implies(l.above.back(), l.above[l.above.size() - 2]));
        }
        ladders_.push_back(l);
        return static_cast<int>(ladders_.size() - 1);
    }

    const Ladder& at(int index) const { return ladders_[index]; }

    // track >= k
    z3::expr at_least(int index, long k) const {
        const Ladder& l = ladders_[index];
        if (k <= l.first) return ctx_.bool_val(true);
        if (k > l.last) return ctx_.bool_val(false);
        return l.above[k - l.first - 1];
    }

    z3::expr lowest(int index) const { return !at_least(index, ladders_[index].first + 1); }

    // track(b) - track(a) >= d, as a Boolean that implies it
    z3::expr apart(int a, int b, long d) {
        if (a == b) return ctx_.bool_val(d <= 0);
        auto key = std::make_tuple(a, b, d);
        auto it = apart_.find(key);
        if (it != apart_.end()) return it->second;
        z3::expr flag = ctx_.bool_const(("apart." + std::to_string(a) + "." + std::to_string(b) + "." +
                                         std::to_string(d))
                                            .c_str());
        const Ladder& la = ladders_[a];
        for (int k = la.first; k <= la.last; ++k)
            search_.define(!flag || !at_least(a, k) || at_least(b, k + d));
        apart_.emplace(key, flag);
        return flag;
    }

    // index of the track as a term, for the read-back
    z3::expr index(int ladder) const {
        const Ladder& l = ladders_[ladder];
        z3::expr sum = ctx_.int_val(l.first);
        for (const auto& a : l.above) sum = sum + z3::ite(a, ctx_.int_val(1), ctx_.int_val(0));
        return sum;
    }

    // |track(a) - track(b)| in tracks
    z3::expr distance(int a, int b) const {
        const Ladder& la = ladders_[a];
        const Ladder& lb = ladders_[b];
        z3::expr sum = ctx_.int_val(0);
        for (size_t m = 0; m < la.above.size() && m < lb.above.size(); ++m)
            sum = sum + z3::ite(la.above[m] != lb.above[m], ctx_.int_val(1), ctx_.int_val(0));
        return sum;
    }

    // lo + c <= hi, for two edges: a literal over the ladders
    z3::expr below(const Edge& lo, long c, const Edge& hi) {
        if (lo.ladder < 0 && hi.ladder < 0) return ctx_.bool_val(lo.value + c <= hi.value);
        if (hi.ladder < 0)  // pitch k + lo.value + c <= hi.value
            return !at_least(lo.ladder, floor_div(hi.value - lo.value - c, pitch_) + 1);
        if (lo.ladder < 0)  // lo.value + c <= pitch k + hi.value
            return at_least(hi.ladder, ceil_div(lo.value + c - hi.value, pitch_));
        return apart(lo.ladder, hi.ladder, ceil_div(lo.value + c - hi.value, pitch_));
    }

private:
    z3::context& ctx_;
    Search& search_;
    long pitch_;
    std::vector<Ladder> ladders_;
    std::map<std::tuple<int, int, long>, z3::expr> apart_;
};

}  // namespace

// ---- Routing -----------------------------------------------------------------

void Model::constrain_routing(Build& build) const {
    const Geometry& g = geometry_;
    const Row& row = row_;
    const long grid = g.grid;
    auto u = [grid](long nm) { return static_cast<int>(nm / grid); };
    z3::context& ctx = build.context;
    Search& search = build.search;
    auto add = [&search](const std::string& group, const z3::expr& e) { search.add(group, e); };
    const size_t count = build.count;
    const int site = build.site;
    const z3::expr& sites = build.sites;
    const z3::expr& width = build.width;
    const auto& nets = build.nets;
    const auto& pins = build.pins;
    const auto& v = build.fingers;
    const auto& left_contacted = build.left_contacted;
    const auto& right_contacted = build.right_contacted;
    const auto& has_contact = build.has_contact;
    const int cont = u(g.cont);
    const long pitch = u(row.m1_pitch);
    Tracks tracks(ctx, search, pitch);
    auto fixed = [](long value) { return Edge{-1, value}; };
    auto on_track = [](int ladder, long offset) { return Edge{ladder, offset}; };

    std::vector<Shape> shapes;

    // ---- Trunks --------------------------------------------------------------

    // Each signal net has a trunk on one Metal1 track, and may have a second
    // trunk on another track, joined to the first by Metal2 on one site's
    // vertical track. An uncontacted inner node has neither.
    auto& trunks = build.trunks;
    std::map<std::string, size_t> trunk_of;
    std::vector<std::pair<int, int>> lines;  // ladders of each trunk
    struct Reach {
        z3::expr on, lo, hi;  // a piece of the net on a trunk, and its extent in x
        bool large;           // meets M1.d on its own
        z3::expr second;      // on the second trunk
    };
    std::map<std::string, std::vector<Reach>> reaches;
    build.wire = ctx.int_val(0);
    z3::expr& wire = build.wire;
    const long half_x = u(g.landing_half_x);
    const long half_y = u(g.landing_half_y);
    const long half_wire = u(g.m1_width / 2);
    const long rise_tracks = ceil_div(u(g.m2_min_rise), pitch);
    for (const auto& name : nets) {
        if (is_supply(name)) continue;
        const int id = build.net_id(name);
        const bool may_bridge = names(cell_.metal2, name);
        auto var = [&](const char* what) { return ctx.int_const(("trunk." + name + "." + what).c_str()); };
        const int line = tracks.make("trunk." + name, row.m1_first, row.m1_last);
        const int line2 = tracks.make("trunk." + name + ".second", row.m1_first, may_bridge ? row.m1_last : row.m1_first);
        lines.push_back({line, line2});
        Trunk t{name, !build.is_merged(name), tracks.index(line), var("l"), var("r"), var("site"),
                ctx.bool_const(("bridge." + name).c_str()), tracks.index(line2), var("l2"), var("r2"), var("via")};
        add("trunk", z3::implies(!t.present, tracks.lowest(line) && t.left == 0 && t.right == 0));
        add("trunk", t.left <= t.right);
        z3::expr one = ctx.bool_val(true);
        if (pins.count(name)) {
            z3::expr centre = t.landing * site + u(row.m2_offset);
            add("pin.access", t.landing >= 0 && t.landing < sites);
            add("pin.access", t.left <= centre - static_cast<int>(half_x) && t.right >= centre + static_cast<int>(half_x));
            shapes.push_back({{{id, one}}, one, centre - static_cast<int>(half_x), centre + static_cast<int>(half_x),
                              {{{one, on_track(line, -half_y), on_track(line, half_y)}}}});
            reaches[name].push_back({one, centre - static_cast<int>(half_x), centre + static_cast<int>(half_x), true,
                                     ctx.bool_val(false)});
        } else {
            add("trunk", t.landing == 0);
        }
        shapes.push_back({{{id, one}}, t.present, t.left, t.right,
                          {{{one, on_track(line, -half_wire), on_track(line, half_wire)}}}});
        shapes.back().trunk = line;

        // the bridge: a Via1 landing on each trunk at one site's centre
        z3::expr x = t.via_site * site + u(row.m2_offset);
        add("M2.bridge", z3::implies(t.bridge, t.present));
        if (!may_bridge) add("M2.bridge", !t.bridge);
        add("M2.bridge", z3::implies(!t.bridge, tracks.lowest(line2) && t.left2 == 0 && t.right2 == 0 &&
                                                    t.via_site == 0));
        add("M2.bridge", z3::implies(t.bridge, t.via_site >= 0 && t.via_site < sites && t.left2 <= t.right2));
        if (may_bridge)
            add("M2.d", z3::implies(t.bridge, tracks.apart(line, line2, rise_tracks) ||
                                                  tracks.apart(line2, line, rise_tracks)));
        // a net that may not bridge has no Metal2 shapes to space
        for (int second = 0; second < 2 && may_bridge; ++second) {
            const int on = second ? line2 : line;
            z3::expr lo = second ? t.left2 : t.left;
            z3::expr hi = second ? t.right2 : t.right;
            add("M2.bridge", z3::implies(t.bridge, lo <= x - static_cast<int>(half_x) && hi >= x + static_cast<int>(half_x)));
            shapes.push_back({{{id, one}}, t.bridge, x - static_cast<int>(half_x), x + static_cast<int>(half_x),
                              {{{one, on_track(on, -half_y), on_track(on, half_y)}}}});
            reaches[name].push_back({t.bridge, x - static_cast<int>(half_x), x + static_cast<int>(half_x), true,
                                     ctx.bool_val(second == 1)});
        }
        if (may_bridge) {
            shapes.push_back({{{id, one}}, t.bridge, t.left2, t.right2,
                              {{{one, on_track(line2, -half_wire), on_track(line2, half_wire)}}}});
            shapes.back().trunk = line2;
        }
        z3::expr rise = tracks.distance(line, line2) * static_cast<int>(pitch);
        wire = wire + (t.right - t.left) + (t.right2 - t.left2) + z3::ite(t.bridge, rise + site, ctx.int_val(0));
        trunk_of[name] = trunks.size();
        trunks.push_back(t);
    }
    auto has_bridge = [&](const std::string& net) {
        return is_supply(net) ? ctx.bool_val(false) : trunks[trunk_of.at(net)].bridge;
    };
    // the trunk line of a net, first or second, as alternatives of a part
    auto line_part = [&](const std::string& net, const z3::expr& guard, const z3::expr& second, Part& part) {
        const auto& [line, line2] = lines[trunk_of.at(net)];
        part.push_back({guard && !second, on_track(line, -half_wire), on_track(line, half_wire)});
        if (names(cell_.metal2, net))
            part.push_back({guard && second, on_track(line2, -half_wire), on_track(line2, half_wire)});
    };

    // ---- Straps --------------------------------------------------------------

    // straps over diffusion contacts, reaching a rail or a trunk of the net
    auto& strap_second = build.strap_second;  // two per finger, left and right
    for (size_t i = 0; i < count; ++i) {
        const auto& d = cell_.devices[i];
        for (int side = 0; side < 2; ++side) {
            const std::string& plain = side == 0 ? d.source : d.drain;
            const std::string& flipped = side == 0 ? d.drain : d.source;
            z3::expr second = ctx.bool_const((d.name + (side == 0 ? ".left2" : ".right2")).c_str());
            strap_second.push_back(second);
            add("M2.bridge", z3::implies(second, z3::ite(v[i].flip, has_bridge(flipped), has_bridge(plain))));
            z3::expr inner = side == 0 ? v[i].inner_left : v[i].inner_right;
            z3::expr column = side == 0 ? v[i].cl : v[i].cr;
            z3::expr present = side == 0 ? left_contacted[i] : right_contacted[i];

            Shape strap{{}, present, column, column + cont, {Part{}, Part{}}, false, d.type};
            for (int turn = 0; turn < 2; ++turn) {
                const std::string& net = turn ? flipped : plain;
                if (turn == 1 && flipped == plain) break;
                z3::expr guard = flipped == plain ? ctx.bool_val(true) : turn ? v[i].flip : !v[i].flip;
                strap.nets.push_back({build.net_id(net), guard});
                Span out = strap_span(i, net);
                Span in = strap_span(i, net, true);
                strap.parts[0].push_back({guard && !inner, fixed(u(out.lo)), fixed(u(out.hi))});
                strap.parts[0].push_back({guard && inner, fixed(u(in.lo)), fixed(u(in.hi))});
                if (!is_supply(net)) line_part(net, guard, second, strap.parts[1]);
            }
            shapes.push_back(strap);

            z3::expr net = side == 0 ? build.left_net(i) : build.right_net(i);
            for (const std::string& candidate : {plain, flipped}) {
                if (is_supply(candidate)) continue;
                const Trunk& t = trunks[trunk_of.at(candidate)];
                z3::expr on = present && net == build.net_id(candidate);
                add("trunk", z3::implies(on && !second, t.left <= column && t.right >= column + cont));
                add("trunk", z3::implies(on && second, t.left2 <= column && t.right2 >= column + cont));
                Span own = strap_span(i, candidate);
                bool large = g.cont * (own.hi - own.lo) >= g.m1_area;
                reaches[candidate].push_back({on, column, column + cont, large, second});
            }
        }
    }

    // gate contacts, each joined to a trunk of its net by a strap in y
    auto& gate_second = build.gate_second;
    for (size_t i = 0; i < count; ++i) {
        const auto& d = cell_.devices[i];
        const Trunk& t = trunks[trunk_of.at(d.gate)];
        z3::expr second = ctx.bool_const((d.name + ".gate2").c_str());
        gate_second.push_back(second);
        add("M2.bridge", z3::implies(second, t.bridge && has_contact[i]));
        add("trunk", z3::implies(has_contact[i] && !second, t.left <= v[i].gcx && t.right >= v[i].gcx + cont));
        add("trunk", z3::implies(has_contact[i] && second, t.left2 <= v[i].gcx && t.right2 >= v[i].gcx + cont));
        reaches[d.gate].push_back({has_contact[i], v[i].gcx, v[i].gcx + cont, false, second});
        Shape strap{{{build.net_id(d.gate), ctx.bool_val(true)}}, has_contact[i], v[i].gcx, v[i].gcx + cont,
                    {Part{}, Part{}}, false, d.type};
        for (const auto& [pick, y] : build.gate_levels[i])
            strap.parts[0].push_back({pick, fixed(u(y - g.m1_endcap)), fixed(u(y + g.cont + g.m1_endcap))});
        line_part(d.gate, ctx.bool_val(true), second, strap.parts[1]);
        shapes.push_back(strap);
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
    const long rail_half = u(row.rail_width / 2);
    const z3::expr yes = ctx.bool_val(true);
    shapes.push_back({{{build.net_id("VSS"), yes}}, yes, ctx.int_val(0), width,
                      {{{yes, fixed(-rail_half), fixed(rail_half)}}}, true});
    shapes.push_back({{{build.net_id("VDD"), yes}}, yes, ctx.int_val(0), width,
                      {{{yes, fixed(u(row.height) - rail_half), fixed(u(row.height) + rail_half)}}}, true});

    // ---- Metal1 spacing ------------------------------------------------------

    // Every y relation between two shapes is a Boolean over the track
    // ladders and the guards of their alternatives, and implies the relation.
    int relation_count = 0;
    auto relation = [&]() { return ctx.bool_const(("m1.y" + std::to_string(relation_count++)).c_str()); };
    // Clauses that make a flag imply hi(x) + c <= lo(y) (or lo(x) + c <= hi(y)
    // where upward) for every pair of alternatives of two parts; false where
    // one pair can never meet it.
    auto relate = [&](const Part& p, const Part& q, long c, bool upward, std::vector<z3::expr>& clauses) {
        bool never = false;
        for (const auto& x : p)
            for (const auto& y : q) {
                z3::expr holds = upward ? tracks.below(x.lo, c, y.hi) : tracks.below(x.hi, c, y.lo);
                if (holds.is_true()) continue;
                z3::expr when = (x.guard && y.guard).simplify();
                if (when.is_false()) continue;
                if (holds.is_false() && when.is_true()) never = true;
                clauses.push_back(!when || holds);
            }
        return !never;
    };
    // the hull of a above the hull of b by c: every pair of alternatives
    auto clear_below = [&](const Shape& a, long c, const Shape& b) -> z3::expr {
        std::vector<z3::expr> clauses;
        bool never = false;
        for (const auto& p : a.parts)
            for (const auto& q : b.parts) never = !relate(p, q, c, false, clauses) || never;
        if (never) return ctx.bool_val(false);
        if (clauses.empty()) return ctx.bool_val(true);
        z3::expr flag = relation();
        for (const auto& clause : clauses) search.define(!flag || clause);
        return flag;
    };
    // some part of a reaches within c below some part of b: lo(a) + c <= hi(b)
    auto reaches_up = [&](const Shape& a, long c, const Shape& b) -> z3::expr {
        z3::expr_vector options(ctx);
        for (const auto& p : a.parts)
            for (const auto& q : b.parts) {
                if (p.empty() || q.empty()) continue;
                std::vector<z3::expr> clauses;
                z3::expr_vector covered(ctx), covered_other(ctx);
                for (const auto& x : p) covered.push_back(x.guard);
                for (const auto& y : q) covered_other.push_back(y.guard);
                if (!relate(p, q, c, true, clauses)) continue;
                // both parts present, and every pair of their alternatives related
                z3::expr flag = relation();
                search.define(!flag || z3::mk_or(covered));
                search.define(!flag || z3::mk_or(covered_other));
                for (const auto& clause : clauses) search.define(!flag || clause);
                options.push_back(flag);
            }
        return options.empty() ? ctx.bool_val(false) : z3::mk_or(options);
    };

    const int space = u(g.m1_space);
    const int solid = u(g.m1_width);
    for (size_t a = 0; a < shapes.size(); ++a) {
        const Shape& r = shapes[a];
        if (!r.rail)
            add("M1.side", z3::implies(r.present, r.xlo >= u(g.m1_space / 2) && r.xhi <= width - u(g.m1_space / 2)));
        for (size_t b = a + 1; b < shapes.size(); ++b) {
            const Shape& s = shapes[b];
            if (r.rail && s.rail) continue;
            // Within one row, straps are a shared column of one net or lie
            // at least Act.b + 2 Cnt.c apart, and a gate contact keeps Cnt.d
            // inside its poly, which keeps Cnt.f from every strap and
            // Gat.b1 from every other column. The placement holds these.
            if (r.row && r.row == s.row) continue;
            // trunks on different tracks are a pitch apart
            if (r.trunk >= 0 && s.trunk >= 0) {
                add("M1.b", z3::implies(r.present && s.present, tracks.apart(r.trunk, s.trunk, 1) ||
                                                                    tracks.apart(s.trunk, r.trunk, 1) ||
                                                                    r.xhi + space <= s.xlo || s.xhi + space <= r.xlo));
                continue;
            }
            z3::expr apart_y = clear_below(r, space, s) || clear_below(s, space, r);
            apart_y = apart_y.simplify();
            if (apart_y.is_true()) continue;
            z3::expr apart = r.xhi + space <= s.xlo || s.xhi + space <= r.xlo || apart_y;

            // overlapping pieces of one net must share a full wire width in x or y,
            // because a corner overlap leaves a neck narrower than M1.a
            z3::expr_vector same(ctx);
            for (const auto& [p, gp] : r.nets)
                for (const auto& [q, gq] : s.nets)
                    if (p == q) same.push_back(gp && gq);
            if (!same.empty()) {
                z3::expr overlap_x = r.xlo < s.xhi && s.xlo < r.xhi;
                z3::expr wide_x = r.xlo + solid <= s.xhi && s.xlo + solid <= r.xhi;
                z3::expr overlap_y = reaches_up(r, 1, s) && reaches_up(s, 1, r);
                z3::expr wide_y = reaches_up(r, solid, s) && reaches_up(s, solid, r);
                apart = apart || (z3::mk_or(same) && overlap_x && overlap_y && (wide_x || wide_y));
            }
            add("M1.b", z3::implies(r.present && s.present, apart));
        }
    }

    // ---- Metal2 spacing ------------------------------------------------------

    // bridges on one site's track keep M2.b in y; on different tracks they
    // are a site apart
    const long m2_reach = u(g.via / 2 + g.m2_endcap);
    const long m2_apart = ceil_div(2 * m2_reach + u(g.m2_space), pitch);
    auto bridge_below = [&](size_t p, size_t q, long d) {
        const auto& [p1, p2] = lines[p];
        const auto& [q1, q2] = lines[q];
        return tracks.apart(p1, q1, d) && tracks.apart(p1, q2, d) && tracks.apart(p2, q1, d) &&
               tracks.apart(p2, q2, d);
    };
    for (size_t a = 0; a < trunks.size(); ++a)
        for (size_t b = a + 1; b < trunks.size(); ++b) {
            const Trunk& p = trunks[a];
            const Trunk& q = trunks[b];
            if (!names(cell_.metal2, p.net) || !names(cell_.metal2, q.net)) continue;
            add("M2.b", z3::implies(p.bridge && q.bridge, p.via_site != q.via_site || bridge_below(a, b, m2_apart) ||
                                                              bridge_below(b, a, m2_apart)));
        }

    // a pin's Via1 landing keeps its Metal2 track free for the router, so
    // another net's bridge on that track stays M2.b clear of it in y
    const long keep = ceil_div(u(g.landing_half_y + g.m2_space) + m2_reach, pitch);
    for (size_t a = 0; a < trunks.size(); ++a) {
        const Trunk& pin = trunks[a];
        if (!build.pins.count(pin.net)) continue;
        const int landing = lines[a].first;
        for (size_t b = 0; b < trunks.size(); ++b) {
            const Trunk& t = trunks[b];
            if (t.net == pin.net || !names(cell_.metal2, t.net)) continue;
            const auto& [t1, t2] = lines[b];
            z3::expr under = tracks.apart(t1, landing, keep) && tracks.apart(t2, landing, keep);
            z3::expr over = tracks.apart(landing, t1, keep) && tracks.apart(landing, t2, keep);
            add("M2.b", z3::implies(t.bridge, t.via_site != pin.landing || under || over));
        }
    }

    // own terms, alive until the solve ends
    build.keep(std::move(shapes));
    build.keep(std::move(reaches));
}

}  // namespace onset
