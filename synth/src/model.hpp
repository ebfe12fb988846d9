// -----------------------------------------------------------------------------
// model.hpp   z3 placement and routing model of one cell
// -----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "row.hpp"
#include "rules.hpp"
#include "source.hpp"

namespace onset {

struct Build;

// Rule values used by the model and the layout writer, in nanometres.
struct Geometry {
    long grid;
    long act_space, act_ext, act_side_n, act_side_p;
    long gate_space, gate_space_active, endcap, poly_active;
    long cont, cont_space, cont_active, cont_poly_enclosure, cont_poly_active, cont_to_gate;
    long m1_width, m1_space, m1_endcap;
    long m1_area;
    long via, via_side, via_endcap;
    long m2_width, m2_space, m2_endcap, m2_min_rise;  // a Metal2 bridge between two tracks
    long tgo_over_active;
    long nwell_tie_enclosure, nwell_to_substrate_tie;
    long psd_enclosure, psd_space, psd_space_nwell;
    long psd_area, psd_margin, psd_tie_enclosure, psd_strip;
    long tie_width, tie_height, tie_side, tie_psd_low;
    long n_bottom, p_top, n_top_limit, p_bottom_limit;
    long landing_half_x, landing_half_y;
    long trunk_min_length;
    long contact_margin;  // Cnt.c + Cnt.a + Cnt.f: a contacted end of a diffusion

    Geometry(const Rules& rules, const Row& row);
};

struct Span {
    long lo = 0;
    long hi = 0;
};

struct FingerFrame {
    Span active;                          // y
    std::map<std::string, std::vector<long>> contacts;  // net -> lower y of each contact, at the outer end
    std::map<std::string, std::vector<long>> inner;     // the same at the end towards the other row
};

struct FingerPlace {
    int position = 0;
    bool flip = false;
    long gate_x = 0, active_left = 0, active_right = 0, contact_left = 0, contact_right = 0;
    bool left_contacted = true, right_contacted = true;  // false: an inner node shared uncontacted
    bool gate_contact = false;
    bool left_second = false, right_second = false, gate_second = false;  // joined to the net's second trunk
    bool left_inner = false, right_inner = false;  // contacts at the end towards the other row
    long gate_contact_x = 0, gate_contact_y = 0;  // lower left corner of the gate contact
    int aligned = -1;  // index of the finger in the other row that shares the poly column
};

struct TrunkPlace {
    std::string net;
    int track = 0;
    long left = 0, right = 0;
    bool pin = false;
    bool present = true;  // false: the net is an inner node left uncontacted
    int landing_site = 0;
    // a second trunk, joined to the first by Metal2 on one site's track
    bool bridge = false;
    int track2 = 0;
    long left2 = 0, right2 = 0;
    int bridge_site = 0;
};

struct Solution {
    long width = 0;
    long tie_left = 0;  // tap cells
    std::vector<FingerPlace> fingers;
    std::vector<TrunkPlace> trunks;
    int lower_bound = 0;  // sites, from the column count of each row
    int start = 0;        // first width checked
    int checks = 0;       // satisfiability checks made
    unsigned long rlimit_used = 0;
    unsigned long rlimit_limit = 0;
};

struct SolveOptions {
    unsigned long rlimit = 20000000;
    unsigned seed = 1;
    int max_sites = 64;
    bool trace = false;  // one line per check on stderr
    bool symmetry = true;    // mirror and finger rules of a free placement
    bool partitions = true;  // the fingers of one stage in adjacent slots
};

class Model {
public:
    Model(const Rules& rules, const Row& row, const CellSource& cell);

    Solution solve(const SolveOptions& options);
    // rlimit units of the last solve, also after it failed
    unsigned long spent() const { return current_.rlimit_used; }

    const Geometry& geometry() const { return geometry_; }
    const std::vector<FingerFrame>& frames() const { return frames_; }
    const CellSource& cell() const { return cell_; }
    const Row& row() const { return row_; }
    bool is_supply(const std::string& net) const { return net == "VDD" || net == "VSS"; }
    Span strap_span(size_t finger, const std::string& net, bool inner = false) const;
    bool is_inner(const std::string& net) const { return inner_.count(net) > 0; }
    int lower_bound() const;
    Span tie_span(char type) const;
    std::vector<long> tie_contacts(char type) const;

private:
    Solution solve_tap(const SolveOptions& options);
    Solution solve_fill(const SolveOptions& options);
    void constrain_placement(Build& build) const;
    void constrain_routing(Build& build) const;

    const Rules& rules_;
    const Row& row_;
    Geometry geometry_;
    CellSource cell_;  // folded into fingers
    std::vector<FingerFrame> frames_;
    Solution current_;
    // inner nodes of series stacks: nets on exactly two diffusion terminals of
    // one row, on no gate and no pin
    std::map<std::string, std::pair<size_t, size_t>> inner_;
};

}  // namespace onset
