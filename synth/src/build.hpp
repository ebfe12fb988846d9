// -----------------------------------------------------------------------------
// build.hpp   Terms shared by placement and routing
// -----------------------------------------------------------------------------
#pragma once

#include <algorithm>
#include <map>
#include <memory>
#include <set>
#include <string>
#include <type_traits>
#include <utility>
#include <vector>

#include <z3++.h>

#include "model.hpp"
#include "search.hpp"

namespace onset {

// a net list of the layout source, where "*" stands for every net
inline bool names(const std::vector<std::string>& list, const std::string& net) {
    return std::find(list.begin(), list.end(), "*") != list.end() ||
           std::find(list.begin(), list.end(), net) != list.end();
}

// slot[k]: the finger sits in slot k of its row, counted from the left
struct Finger {
    std::vector<z3::expr> slot;
    z3::expr flip, gx, axl, axr, cl, cr, gcx, gcy, inner_left, inner_right;
};

// a net's first and second trunk
struct Trunk {
    std::string net;
    z3::expr present, track, left, right, landing;
    z3::expr bridge, track2, left2, right2, via_site;
};

// Each term starts empty and is set by the part that makes it, in the order
// of Model::solve, because the order in which terms are made steers z3.
struct Build {
    Build(z3::context& context, Search& search, const CellSource& cell)
        : context(context), search(search), cell(cell), count(cell.devices.size()),
          given(!cell.order_n.empty()), sites(context), width(context), wire(context) {}

    z3::context& context;
    Search& search;
    const CellSource& cell;
    const size_t count;
    const bool given;  // placement from the layout source
    bool symmetry = true;    // mirror and finger rules
    bool partitions = true;  // the fingers of one stage in adjacent slots

    // nets and width
    std::vector<std::string> nets;
    std::set<std::string> pins;
    int site = 0;
    z3::expr sites, width;

    // placement
    std::vector<Finger> fingers;
    std::map<std::pair<size_t, size_t>, z3::expr> next;  // {i, j}: j sits right of i
    std::map<std::string, z3::expr> merged;
    std::vector<z3::expr> left_contacted, right_contacted;
    std::map<std::pair<size_t, size_t>, z3::expr> align;
    std::vector<z3::expr> has_contact;
    std::vector<std::vector<std::pair<z3::expr, long>>> gate_levels;  // lower y of each gate contact, in nm

    // routing
    std::vector<Trunk> trunks;
    std::vector<z3::expr> strap_second;  // two per finger, left and right
    std::vector<z3::expr> gate_second;
    z3::expr wire;

    int net_id(const std::string& name) {
        auto it = std::find(nets.begin(), nets.end(), name);
        if (it != nets.end()) return static_cast<int>(it - nets.begin());
        nets.push_back(name);
        return static_cast<int>(nets.size() - 1);
    }

    z3::expr is_merged(const std::string& net) {
        auto it = merged.find(net);
        return it == merged.end() ? context.bool_val(false) : it->second;
    }

    z3::expr left_net(size_t i) {
        const auto& d = cell.devices[i];
        return z3::ite(fingers[i].flip, context.int_val(net_id(d.drain)), context.int_val(net_id(d.source)));
    }

    z3::expr right_net(size_t i) {
        const auto& d = cell.devices[i];
        return z3::ite(fingers[i].flip, context.int_val(net_id(d.source)), context.int_val(net_id(d.drain)));
    }

    // whether the left or right terminal of finger i is on a given net
    z3::expr left_is(size_t i, const std::string& net) {
        const auto& d = cell.devices[i];
        return z3::ite(fingers[i].flip, context.bool_val(d.drain == net), context.bool_val(d.source == net));
    }

    z3::expr right_is(size_t i, const std::string& net) {
        const auto& d = cell.devices[i];
        return z3::ite(fingers[i].flip, context.bool_val(d.source == net), context.bool_val(d.drain == net));
    }

    // z3 gives the id of a freed term to the next one it makes, and the ids
    // steer its search, so each part hands its own terms over here at its end
    // instead of freeing them before the next part is built
    template <typename Terms>
    void keep(Terms&& terms) {
        kept.push_back(std::make_shared<std::decay_t<Terms>>(std::move(terms)));
    }
    std::vector<std::shared_ptr<void>> kept;
};

}  // namespace onset
