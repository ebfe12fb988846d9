// -----------------------------------------------------------------------------
// frame.cpp   Rule values, finger frames and spans of a cell
// -----------------------------------------------------------------------------
#include "model.hpp"

#include <algorithm>
#include <set>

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

    // Via1 sit only at crossings of Metal1 tracks and site centres, so the
    // two pitches keep V1.b between any two of them
    const long via_space = r.nm("V1_b");
    if (row.m1_pitch - via < via_space || row.site_width - via < via_space)
        throw Error("the row template's track pitch " + std::to_string(row.m1_pitch) + " nm or site width " +
                    std::to_string(row.site_width) + " nm leaves two Via1 of " + std::to_string(via) +
                    " nm closer than V1.b (" + std::to_string(via_space) + " nm)");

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
    if (cell_.kind == "fill") return cell_.start_sites;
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

}  // namespace onset
