// -----------------------------------------------------------------------------
// routing.cpp   Routing constraints of Metal1 and Metal2
// -----------------------------------------------------------------------------
#include "build.hpp"

namespace onset {

namespace {

z3::expr max_of(const z3::expr& a, const z3::expr& b) { return z3::ite(a > b, a, b); }
z3::expr min_of(const z3::expr& a, const z3::expr& b) { return z3::ite(a < b, a, b); }

}  // namespace

// ---- Routing -----------------------------------------------------------------

void Model::constrain_routing(Build& build) const {
    const Geometry& g = geometry_;
    const Row& row = row_;
    const long grid = g.grid;
    auto u = [grid](long nm) { return static_cast<int>(nm / grid); };
    z3::context& ctx = build.context;
    auto add = [&build](const std::string& group, const z3::expr& e) { build.search.add(group, e); };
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
    auto& trunks = build.trunks;
    std::map<std::string, size_t> trunk_of;
    struct Reach {
        z3::expr on, lo, hi;  // a piece of the net on a trunk, and its extent in x
        bool large;           // meets M1.d on its own
        z3::expr second;      // on the second trunk
    };
    std::map<std::string, std::vector<Reach>> reaches;
    build.wire = ctx.int_val(0);
    z3::expr& wire = build.wire;
    const int half_x = u(g.landing_half_x);
    const int half_y = u(g.landing_half_y);
    const int half_wire = u(g.m1_width / 2);
    for (const auto& name : nets) {
        if (is_supply(name)) continue;
        auto var = [&](const char* what) { return ctx.int_const(("trunk." + name + "." + what).c_str()); };
        Trunk t{name, !build.is_merged(name), var("k"), var("l"), var("r"), var("site"),
                ctx.bool_const(("bridge." + name).c_str()), var("k2"), var("l2"), var("r2"), var("via")};
        add("trunk", t.track >= row.m1_first && t.track <= row.m1_last);
        add("trunk", z3::implies(!t.present, t.track == row.m1_first && t.left == 0 && t.right == 0));
        add("trunk", t.left <= t.right);
        if (pins.count(name)) {
            z3::expr centre = t.landing * site + u(row.m2_offset);
            add("pin.access", t.landing >= 0 && t.landing < sites);
            add("pin.access", t.left <= centre - half_x && t.right >= centre + half_x);
            rects.push_back({ctx.int_val(build.net_id(name)), ctx.bool_val(true), centre - half_x, centre + half_x,
                             track_y(t.track) - half_y, track_y(t.track) + half_y, false});
            reaches[name].push_back({ctx.bool_val(true), centre - half_x, centre + half_x, true, ctx.bool_val(false)});
        } else {
            add("trunk", t.landing == 0);
        }
        const int index = static_cast<int>(trunk_tracks.size());
        trunk_tracks.push_back(t.track);
        trunk_tracks.push_back(t.track2);
        rects.push_back({ctx.int_val(build.net_id(name)), t.present, t.left, t.right, track_y(t.track) - half_wire,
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
        // a net that may not bridge has no Metal2 shapes to space
        const bool may_bridge = names(cell_.metal2, name);
        for (int second = 0; second < 2 && may_bridge; ++second) {
            z3::expr k = second ? t.track2 : t.track;
            z3::expr lo = second ? t.left2 : t.left;
            z3::expr hi = second ? t.right2 : t.right;
            add("M2.bridge", z3::implies(t.bridge, lo <= x - half_x && hi >= x + half_x));
            rects.push_back({ctx.int_val(build.net_id(name)), t.bridge, x - half_x, x + half_x, track_y(k) - half_y,
                             track_y(k) + half_y, false});
            reaches[name].push_back({t.bridge, x - half_x, x + half_x, true, ctx.bool_val(second == 1)});
        }
        if (may_bridge)
            rects.push_back({ctx.int_val(build.net_id(name)), t.bridge, t.left2, t.right2,
                             track_y(t.track2) - half_wire, track_y(t.track2) + half_wire, false, 0, index + 1});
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
            z3::expr net = side == 0 ? build.left_net(i) : build.right_net(i);
            z3::expr present = side == 0 ? left_contacted[i] : right_contacted[i];
            rects.push_back({net, present, column, column + cont, z3::ite(v[i].flip, flo, plo),
                             z3::ite(v[i].flip, fhi, phi), false, d.type});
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
        z3::expr k = trunk_track(d.gate, second);
        z3::expr lo = min_of(v[i].gcy - u(g.m1_endcap), track_y(k) - half_wire);
        z3::expr hi = max_of(v[i].gcy + cont + u(g.m1_endcap), track_y(k) + half_wire);
        rects.push_back({ctx.int_val(build.net_id(d.gate)), has_contact[i], v[i].gcx, v[i].gcx + cont, lo, hi, false,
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
    rects.push_back({ctx.int_val(build.net_id("VSS")), ctx.bool_val(true), ctx.int_val(0), width,
                     ctx.int_val(-rail_half), ctx.int_val(rail_half), true});
    rects.push_back({ctx.int_val(build.net_id("VDD")), ctx.bool_val(true), ctx.int_val(0), width,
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
            if (!names(cell_.metal2, p.net) || !names(cell_.metal2, q.net)) continue;
            auto low = [&](const Trunk& t) { return track_y(min_of(t.track, t.track2)) - m2_reach; };
            auto high = [&](const Trunk& t) { return track_y(max_of(t.track, t.track2)) + m2_reach; };
            add("M2.b", z3::implies(p.bridge && q.bridge, p.via_site != q.via_site ||
                                                              high(p) + u(g.m2_space) <= low(q) ||
                                                              high(q) + u(g.m2_space) <= low(p)));
        }

    // a pin's Via1 landing keeps its Metal2 track free for the router, so
    // another net's bridge on that track stays M2.b clear of it in y
    const int keep = u(g.landing_half_y + g.m2_space);
    for (const Trunk& pin : trunks) {
        if (!build.pins.count(pin.net)) continue;
        for (const Trunk& t : trunks) {
            if (t.net == pin.net || !names(cell_.metal2, t.net)) continue;
            z3::expr y = track_y(pin.track);
            add("M2.b", z3::implies(t.bridge, t.via_site != pin.landing ||
                                                  track_y(max_of(t.track, t.track2)) + m2_reach <= y - keep ||
                                                  track_y(min_of(t.track, t.track2)) - m2_reach >= y + keep));
        }
    }

    // own terms, alive until the solve ends
    build.keep(std::move(rects));
    build.keep(std::move(trunk_tracks));
    build.keep(std::move(reaches));
}

}  // namespace onset
