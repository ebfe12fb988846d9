// -----------------------------------------------------------------------------
// placement.cpp   Placement constraints of fingers and poly columns
// -----------------------------------------------------------------------------
#include "build.hpp"

#include <array>

namespace onset {

// ---- Placement ---------------------------------------------------------------

void Model::constrain_placement(Build& build) const {
    const Geometry& g = geometry_;
    const Row& row = row_;
    const long grid = g.grid;
    auto u = [grid](long nm) { return static_cast<int>(nm / grid); };
    z3::context& ctx = build.context;
    auto add = [&build](const std::string& group, const z3::expr& e) { build.search.add(group, e); };
    const size_t count = build.count;
    const bool symmetry = build.symmetry;
    const z3::expr& width = build.width;

    std::vector<int> row_size(2, 0);
    for (const auto& d : cell_.devices) row_size[d.type == 'p']++;

    // ---- Given order ---------------------------------------------------------

    // a given order: the k-th entry of a gate net is that net's k-th finger
    // in the row, and each finger is turned so that as many neighbours as
    // possible share a diffusion (first the unturned one, where two are equal).
    // A diffusion of a net held to one diffusion outweighs all other shares,
    // so that a tie never splits it.
    const bool given = build.given;
    std::vector<int> slot(count, -1), turned(count, 0);
    auto names_one = [&](const std::string& net) {
        return std::find(cell_.one_diffusion.begin(), cell_.one_diffusion.end(), net) != cell_.one_diffusion.end();
    };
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
                    const std::string& net = side(k - 1, before, true);
                    int share = net != side(k, turn, false) ? 0 : names_one(net) ? static_cast<int>(count) + 1 : 1;
                    int value = score[k - 1][before] + share;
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

    // ---- Fingers -------------------------------------------------------------

    std::vector<std::vector<size_t>> rows(2);
    for (size_t i = 0; i < count; ++i) rows[cell_.devices[i].type == 'p'].push_back(i);
    auto row_of = [&](size_t i) -> const std::vector<size_t>& { return rows[cell_.devices[i].type == 'p']; };

    auto& v = build.fingers;
    for (size_t i = 0; i < count; ++i) {
        std::string n = cell_.devices[i].name;
        auto var = [&](const char* what) { return ctx.int_const((n + "." + what).c_str()); };
        std::vector<z3::expr> slots;
        for (int k = 0; k < row_size[cell_.devices[i].type == 'p']; ++k)
            slots.push_back(given ? ctx.bool_val(slot[i] == k)
                                  : ctx.bool_const((n + ".slot" + std::to_string(k)).c_str()));
        z3::expr flip = given ? ctx.bool_val(turned[i] == 1) : ctx.bool_const((n + ".flip").c_str());
        v.push_back({slots, flip, var("gx"), var("axl"), var("axr"), var("cl"), var("cr"), var("gcx"), var("gcy"),
                     ctx.bool_const((n + ".inner_left").c_str()), ctx.bool_const((n + ".inner_right").c_str())});
    }

    // ---- Slots ---------------------------------------------------------------

    // one finger to a slot and one slot to a finger, as clauses
    auto at_most_one = [&](const std::string& group, const std::vector<z3::expr>& terms) {
        for (size_t a = 0; a < terms.size(); ++a)
            for (size_t b = a + 1; b < terms.size(); ++b) add(group, !terms[a] || !terms[b]);
    };
    for (const auto& members : rows) {
        const size_t slots = members.size();
        for (size_t i : members) {
            z3::expr_vector any(ctx);
            for (const auto& s : v[i].slot) any.push_back(s);
            add("place.order", z3::mk_or(any));
            at_most_one("place.order", v[i].slot);
        }
        for (size_t k = 0; k < slots; ++k) {
            std::vector<z3::expr> column;
            z3::expr_vector any(ctx);
            for (size_t i : members) {
                column.push_back(v[i].slot[k]);
                any.push_back(v[i].slot[k]);
            }
            add("place.order", z3::mk_or(any));
            at_most_one("place.order", column);
        }
    }

    // next[{i, j}]: finger j sits in the slot right of finger i. The clauses
    // define it exactly, because an uncontacted node and a net held to one
    // diffusion rely on it.
    auto& next = build.next;
    for (size_t i = 0; i < count; ++i)
        for (size_t j : row_of(i)) {
            if (i == j) continue;
            const int slots = static_cast<int>(row_of(i).size());
            if (given) {
                next.emplace(std::make_pair(i, j), ctx.bool_val(slot[j] == slot[i] + 1));
                continue;
            }
            z3::expr a = ctx.bool_const(("next." + cell_.devices[i].name + "." + cell_.devices[j].name).c_str());
            for (int k = 0; k + 1 < slots; ++k) {
                build.search.define(!v[i].slot[k] || !v[j].slot[k + 1] || a);
                build.search.define(!a || !v[i].slot[k] || v[j].slot[k + 1]);
            }
            build.search.define(!a || !v[i].slot[slots - 1]);
            next.emplace(std::make_pair(i, j), a);
        }
    auto after = [&](size_t i, size_t j) { return next.at({i, j}); };

    // ---- Stage partitions ----------------------------------------------------

    // The fingers of one stage fill adjacent slots of each row: a window of
    // as many slots as the stage has fingers there, starting at one slot.
    if (build.partitions && !given)
        for (const auto& members : rows) {
            const int slots = static_cast<int>(members.size());
            std::map<int, std::vector<size_t>> stages;
            for (size_t i : members)
                if (cell_.devices[i].stage >= 0) stages[cell_.devices[i].stage].push_back(i);
            for (const auto& [stage, fingers] : stages) {
                const int size = static_cast<int>(fingers.size());
                if (size == slots) continue;
                std::vector<z3::expr> starts;
                z3::expr_vector any(ctx);
                for (int b = 0; b + size <= slots; ++b) {
                    starts.push_back(ctx.bool_const(("stage" + std::to_string(stage) + "." +
                                                     cell_.devices[fingers[0]].type + ".start" + std::to_string(b))
                                                        .c_str()));
                    any.push_back(starts.back());
                }
                add("place.partition", z3::mk_or(any));
                at_most_one("place.partition", starts);
                for (size_t i : fingers)
                    for (int k = 0; k < slots; ++k) {
                        z3::expr_vector window(ctx);
                        for (int b = std::max(0, k - size + 1); b <= k && b + size <= slots; ++b)
                            window.push_back(starts[b]);
                        add("place.partition", z3::implies(v[i].slot[k], z3::mk_or(window)));
                    }
            }
        }

    // inner nodes left uncontacted, each between its two gates in one diffusion
    auto& merged = build.merged;
    for (const auto& [net, pair] : inner_) merged.emplace(net, ctx.bool_const(("merged." + net).c_str()));

    auto& left_contacted = build.left_contacted;
    auto& right_contacted = build.right_contacted;
    for (size_t i = 0; i < count; ++i) {
        const auto& d = cell_.devices[i];
        left_contacted.push_back(z3::ite(v[i].flip, !build.is_merged(d.drain), !build.is_merged(d.source)));
        right_contacted.push_back(z3::ite(v[i].flip, !build.is_merged(d.source), !build.is_merged(d.drain)));
    }

    // the right terminal of finger i and the left one of finger j on one net
    auto meet = [&](size_t i, size_t j) {
        const Device& a = cell_.devices[i];
        const Device& b = cell_.devices[j];
        z3::expr_vector cases(ctx);
        for (int fa = 0; fa < 2; ++fa)
            for (int fb = 0; fb < 2; ++fb) {
                const std::string& right = fa ? a.source : a.drain;
                const std::string& left = fb ? b.drain : b.source;
                if (right == left)
                    cases.push_back((fa ? v[i].flip : !v[i].flip) && (fb ? v[j].flip : !v[j].flip));
            }
        return cases.empty() ? ctx.bool_val(false) : z3::mk_or(cases);
    };
    // an uncontacted inner node between finger i and finger j on its right
    auto open = [&](size_t i, size_t j) {
        for (const auto& [net, pair] : inner_)
            if ((pair.first == i && pair.second == j) || (pair.first == j && pair.second == i))
                return merged.at(net) && build.right_is(i, net) && build.left_is(j, net);
        return ctx.bool_val(false);
    };

    // ---- Columns of each finger ----------------------------------------------

    // Each diffusion contact sits exactly Cnt.f right of the gate on its
    // left, and any slack widens the gap on its right. A contact at the left
    // end of a diffusion sits exactly Cnt.f left of its gate, and every
    // contacted end lies exactly Cnt.c past its contact. A contact shared
    // with a wider diffusion on the right sits exactly Gat.d + Cnt.c out,
    // where the step in the wider diffusion allows it.
    const int to_gate = u(g.cont_to_gate);
    const int stepped = std::max(to_gate, u(g.poly_active + g.cont_active));
    std::vector<z3::expr> widened, shared_left;
    for (size_t i = 0; i < count; ++i) {
        z3::expr_vector steps(ctx), before(ctx);
        for (size_t j : row_of(i)) {
            if (j == i) continue;
            if (cell_.devices[j].width > cell_.devices[i].width)
                steps.push_back(after(i, j) && !open(i, j) && meet(i, j));
            before.push_back(after(j, i) && !open(j, i) && meet(j, i));
        }
        widened.push_back(steps.empty() ? ctx.bool_val(false) : z3::mk_or(steps));
        shared_left.push_back(before.empty() ? ctx.bool_val(false) : z3::mk_or(before));
    }
    for (size_t i = 0; i < count; ++i) {
        const auto& d = cell_.devices[i];
        const auto& x = v[i];
        const int length = u(d.length);
        add("Cnt.c", z3::implies(left_contacted[i], x.axl + u(g.cont_active) == x.cl));
        add("Cnt.c", z3::implies(right_contacted[i], x.cr + u(g.cont) + u(g.cont_active) == x.axr));
        add("Cnt.f", z3::implies(left_contacted[i], x.cl + u(g.cont) + to_gate <= x.gx));
        add("Cnt.f", z3::implies(right_contacted[i], x.gx + length + to_gate <= x.cr));
        add("Cnt.f", z3::implies(right_contacted[i] && !widened[i], x.cr == x.gx + length + to_gate));
        add("Gat.d", z3::implies(right_contacted[i] && widened[i], x.cr == x.gx + length + stepped));
        add("Cnt.f", z3::implies(left_contacted[i] && !shared_left[i], x.gx == x.cl + u(g.cont) + to_gate));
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

    // ---- Neighbours ----------------------------------------------------------

    // Each step from a finger to the one on its right is a difference
    // constraint guarded by the Booleans that choose its kind.
    for (size_t i = 0; i < count; ++i)
        for (size_t j : row_of(i)) {
            if (i == j) continue;
            const Device& da = cell_.devices[i];
            const Device& db = cell_.devices[j];
            const auto& a = v[i];
            const auto& b = v[j];
            const int la = u(da.length);
            const z3::expr adjacent = after(i, j);
            const z3::expr uncontacted = open(i, j);
            const z3::expr same = meet(i, j);

            add("Gat.b1", z3::implies(adjacent && uncontacted, b.gx == a.gx + la + u(g.gate_space_active) &&
                                                                  a.axr == b.gx && b.axl == a.gx + la));

            // a contacted diffusion shared by the two; where the widths differ,
            // the step in the wider active keeps Gat.d from the narrower's poly
            z3::expr share = adjacent && !uncontacted && same;
            add("place.share", z3::implies(share, a.cr == b.cl && a.inner_right == b.inner_left));
            if (da.width == db.width)
                add("place.share", z3::implies(share, a.axr <= b.gx && b.axl >= a.gx + la));
            else if (da.width > db.width)
                add("Gat.d", z3::implies(share, a.axr + u(g.poly_active) <= b.gx && b.axl >= a.gx + la));
            else
                add("Gat.d", z3::implies(share, a.axr <= b.gx && b.axl >= a.gx + la + u(g.poly_active)));
            add("Act.b", z3::implies(adjacent && !same, b.axl >= a.axr + u(g.act_space)));
        }

    // the fingers of one device are interchangeable, so they keep their order
    for (size_t i = 0; i + 1 < count; ++i) {
        const Device& a = cell_.devices[i];
        const Device& b = cell_.devices[i + 1];
        if (!symmetry || given || a.parent.empty() || a.parent != b.parent) continue;
        const size_t slots = v[i].slot.size();
        for (size_t k = 0; k < slots; ++k)
            for (size_t l = 0; l <= k; ++l) add("place.fingers", !v[i].slot[k] || !v[i + 1].slot[l]);
    }

    // a mirrored layout is as good as its original: the first NMOS sits in
    // the left half of its row
    for (size_t i = 0; i < count && !given && symmetry; ++i)
        if (cell_.devices[i].type == 'n') {
            for (int k = 0; k < row_size[0]; ++k)
                if (2 * k > row_size[0] - 1) add("place.mirror", !v[i].slot[k]);
            break;
        }

    // an uncontacted inner node has its two devices side by side
    auto facing = [&](size_t i, size_t j, const std::string& net) {
        return (after(i, j) && build.right_is(i, net) && build.left_is(j, net)) ||
               (after(j, i) && build.right_is(j, net) && build.left_is(i, net));
    };
    for (const auto& [net, pair] : inner_)
        add("place.share", z3::implies(merged.at(net), facing(pair.first, pair.second, net)));

    // nets held to one diffusion in each row: their two terminals there face
    // each other across one shared diffusion
    for (const auto& net : cell_.one_diffusion)
        for (char type : {'n', 'p'}) {
            std::vector<size_t> on;
            for (size_t i = 0; i < count; ++i) {
                const Device& d = cell_.devices[i];
                if (d.type != type) continue;
                if (d.source == net) on.push_back(i);
                if (d.drain == net) on.push_back(i);
            }
            if (on.size() < 2) continue;
            const std::string row_name = type == 'n' ? "nmos" : "pmos";
            if (on.size() > 2 || on[0] == on[1])
                throw Error("cell " + cell_.name + ": routing.one_diffusion holds " + net + " to one diffusion, but " +
                            std::to_string(on.size()) + " " + row_name + " terminals lie on " + net +
                            (on[0] == on[1] ? " on one finger" : "") + ", and a diffusion joins at most two");
            add("place.diffusion", facing(on[0], on[1], net));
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
    auto& align = build.align;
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
    auto& has_contact = build.has_contact;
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

        // The contact's y is one of a few levels: hard against its own
        // diffusion, or centred on a Metal1 track, so that every Metal1 edge
        // in y follows from Booleans.
        std::vector<long> levels;
        const long track_centre = g.cont / 2;
        if (d.type == 'n') {
            const long lowest = frame.active.hi + g.cont_poly_active;
            levels.push_back(lowest);
            for (int k = row.m1_first; k <= row.m1_last; ++k) {
                long y = row.track_y(k) - track_centre;
                if (y > lowest && y + g.cont + g.cont_poly_active <= g.p_top) levels.push_back(y);
            }
        } else {
            const long highest = frame.active.lo - g.cont_poly_active - g.cont;
            levels.push_back(highest);
            for (int k = row.m1_first; k <= row.m1_last; ++k) {
                long y = row.track_y(k) - track_centre;
                if (y < highest && y - g.cont_poly_active >= g.n_bottom) levels.push_back(y);
            }
        }
        std::vector<std::pair<z3::expr, long>> choices;
        std::vector<z3::expr> picks;
        z3::expr_vector any(ctx);
        for (long y : levels) {
            z3::expr pick = ctx.bool_const((d.name + ".gate_y" + std::to_string(y)).c_str());
            choices.push_back({pick, y});
            picks.push_back(pick);
            any.push_back(pick);
            add("gate.contact", z3::implies(pick, own && x.gcy == u(y)));
        }
        add("gate.contact", z3::implies(own, z3::mk_or(any)));
        at_most_one("gate.contact", picks);
        build.gate_levels.push_back(choices);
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

    // own terms, alive until the solve ends
    build.keep(std::move(aligned));
    build.keep(std::move(poly_top));
    build.keep(std::move(poly_bottom));
}

}  // namespace onset
