// -----------------------------------------------------------------------------
// source.cpp   Layout source of one cell
// -----------------------------------------------------------------------------
#include "source.hpp"

#include <cctype>
#include <map>
#include <memory>
#include <set>

#include <toml++/toml.hpp>

namespace onset {

namespace {

// ---- Network expressions -----------------------------------------------------

struct Node {
    char op = 0;  // 0 literal, '&' series, '|' parallel
    std::string net;
    std::vector<std::unique_ptr<Node>> parts;
};

class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    std::unique_ptr<Node> parse() {
        auto node = parse_or();
        skip();
        if (at_ < text_.size()) unexpected();
        return node;
    }

private:
    void skip() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
    }

    // an operator other than '&' and '|' asks for a network that is not
    // series-parallel, which only explicit devices can state
    [[noreturn]] void unexpected() const {
        const char c = text_[at_];
        if (std::string("^~!+*-").find(c) != std::string::npos)
            fail("'" + std::string(1, c) +
                 "' is not a series-parallel operator; only '&' (series) and '|' (parallel) are, and a network "
                 "that is not series-parallel takes [[device]] entries");
        fail("unexpected '" + std::string(1, c) + "'");
    }

    [[noreturn]] void fail(const std::string& why) const {
        throw Error("network \"" + text_ + "\" at column " + std::to_string(at_ + 1) + ": " + why);
    }

    std::unique_ptr<Node> parse_or() {
        auto first = parse_and();
        skip();
        if (at_ >= text_.size() || text_[at_] != '|') return first;
        auto node = std::make_unique<Node>();
        node->op = '|';
        node->parts.push_back(std::move(first));
        while (at_ < text_.size() && text_[at_] == '|') {
            ++at_;
            node->parts.push_back(parse_and());
            skip();
        }
        return node;
    }

    std::unique_ptr<Node> parse_and() {
        auto first = parse_atom();
        skip();
        if (at_ >= text_.size() || text_[at_] != '&') return first;
        auto node = std::make_unique<Node>();
        node->op = '&';
        node->parts.push_back(std::move(first));
        while (at_ < text_.size() && text_[at_] == '&') {
            ++at_;
            node->parts.push_back(parse_atom());
            skip();
        }
        return node;
    }

    std::unique_ptr<Node> parse_atom() {
        skip();
        if (at_ >= text_.size()) fail("expression ends early");
        if (text_[at_] == '(') {
            ++at_;
            auto node = parse_or();
            skip();
            if (at_ >= text_.size() || text_[at_] != ')') fail("missing ')'");
            ++at_;
            return node;
        }
        size_t start = at_;
        while (at_ < text_.size() &&
               (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_'))
            ++at_;
        if (at_ == start) {
            if (at_ < text_.size() && std::string("^~!+*-").find(text_[at_]) != std::string::npos) unexpected();
            fail("expected a net name");
        }
        if (std::isdigit(static_cast<unsigned char>(text_[start]))) fail("a net name starts with a letter");
        auto node = std::make_unique<Node>();
        node->net = text_.substr(start, at_ - start);
        return node;
    }

    const std::string& text_;
    size_t at_ = 0;
};

void emit(const Node& node, char type, const std::string& supply_side, const std::string& output_side,
          long width, long length, const std::string& prefix, int& counter, std::vector<Device>& out) {
    if (node.op == 0) {
        Device device;
        device.name = std::string(type == 'n' ? "MN" : "MP") + std::to_string(counter++);
        device.type = type;
        device.gate = node.net;
        device.source = supply_side;
        device.drain = output_side;
        device.width = width;
        device.length = length;
        out.push_back(device);
        return;
    }
    if (node.op == '|') {
        for (const auto& part : node.parts)
            emit(*part, type, supply_side, output_side, width, length, prefix, counter, out);
        return;
    }
    std::string lower = supply_side;
    for (size_t i = 0; i < node.parts.size(); ++i) {
        std::string upper = i + 1 == node.parts.size()
                                ? output_side
                                : prefix + "_" + std::to_string(counter) + "_" + std::to_string(i);
        emit(*node.parts[i], type, lower, upper, width, length, prefix, counter, out);
        lower = upper;
    }
}

// ---- Stage function ----------------------------------------------------------

void collect_gates(const Node& node, std::set<std::string>& nets) {
    if (node.op == 0) nets.insert(node.net);
    for (const auto& part : node.parts) collect_gates(*part, nets);
}

// an NMOS literal conducts at 1, a PMOS literal at 0
bool conducts(const Node& node, const std::map<std::string, bool>& level, char type) {
    if (node.op == 0) return level.at(node.net) == (type == 'n');
    bool parallel = node.op == '|';
    for (const auto& part : node.parts)
        if (conducts(*part, level, type) == parallel) return parallel;
    return !parallel;
}

// Exactly one network must conduct for every assignment of the stage's gate
// nets. The check compares functions, so a pull-up drawn as parallel copies
// of one series stack is taken as the dual it is.
void check_dual(const std::string& pulldown, const std::string& pullup, const std::string& where) {
    const size_t most_gates = 16;
    Parser down_parser(pulldown);
    Parser up_parser(pullup);
    auto down = down_parser.parse();
    auto up = up_parser.parse();

    std::set<std::string> nets;
    collect_gates(*down, nets);
    collect_gates(*up, nets);
    if (nets.size() > most_gates)
        throw Error(where + ": " + std::to_string(nets.size()) + " gate nets, more than the " +
                    std::to_string(most_gates) + " whose assignments are checked for a dual pull-up");

    std::vector<std::string> names(nets.begin(), nets.end());
    std::map<std::string, bool> level;
    for (unsigned long mask = 0; mask < (1UL << names.size()); ++mask) {
        for (size_t i = 0; i < names.size(); ++i) level[names[i]] = (mask >> i) & 1;
        bool n = conducts(*down, level, 'n');
        if (n != conducts(*up, level, 'p')) continue;
        std::string assignment;
        for (size_t i = 0; i < names.size(); ++i)
            assignment += (i ? " " : "") + names[i] + "=" + (level[names[i]] ? "1" : "0");
        throw Error(where + ": pullup \"" + pullup + "\" is not the dual of pulldown \"" + pulldown + "\", as " +
                    (n ? "both networks conduct" : "neither network conducts") + " at " + assignment);
    }
}

// ---- Layout source fields ----------------------------------------------------

const toml::node& need(const toml::table& table, const std::string& key, const std::string& where) {
    auto node = table.get(key);
    if (!node) throw Error(where + " has no " + key);
    return *node;
}

std::string text(const toml::table& table, const std::string& key, const std::string& where) {
    if (auto v = need(table, key, where).value<std::string>()) return *v;
    throw Error(where + ": " + key + " is not a string");
}

double number(const toml::table& table, const std::string& key, const std::string& where) {
    if (auto v = need(table, key, where).value<double>()) return *v;
    throw Error(where + ": " + key + " is not a number");
}

bool is_name(const std::string& name) {
    if (name.empty() || !std::isalpha(static_cast<unsigned char>(name[0]))) return false;
    for (char c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') return false;
    return true;
}

}  // namespace

std::vector<Device> expand_network(const std::string& expression, char type, const std::string& supply,
                                   const std::string& output, long width, long length,
                                   const std::string& prefix, int& counter) {
    Parser parser(expression);
    auto tree = parser.parse();
    std::vector<Device> out;
    emit(*tree, type, supply, output, width, length, prefix, counter, out);
    return out;
}

CellSource CellSource::load(const std::string& path, const Rules& rules) {
    toml::table doc;
    try {
        doc = toml::parse_file(path);
    } catch (const toml::parse_error& e) {
        std::string where = e.source().begin ? " line " + std::to_string(e.source().begin.line) : "";
        throw Error("layout source " + path + where + ": " + std::string(e.description()));
    }

    CellSource cell;
    cell.path = path;
    auto* head = doc["cell"].as_table();
    if (!head) throw Error("layout source " + path + " has no [cell] table");
    std::string where = "layout source " + path + " [cell]";
    cell.name = text(*head, "name", where);
    cell.kind = text(*head, "kind", where);
    if (cell.kind != "logic" && cell.kind != "tap" && cell.kind != "fill")
        throw Error(where + ": kind must be \"logic\", \"tap\" or \"fill\", not \"" + cell.kind + "\"");
    if (!is_name(cell.name)) throw Error(where + ": \"" + cell.name + "\" is not a cell name");
    if (head->contains("rlimit")) {
        auto rlimit = (*head)["rlimit"].value<int64_t>();
        if (!rlimit || *rlimit < 1 || *rlimit > 4294967295LL)
            throw Error(where + ": rlimit must be a whole number from 1 to 4294967295");
        cell.rlimit = static_cast<unsigned long>(*rlimit);
    }

    // a fill has no devices to size it, so its source gives its width
    if (cell.kind == "fill") {
        auto sites = (*head)["sites"].value<int64_t>();
        if (!sites || *sites < 1 || *sites > 1000) throw Error(where + ": a fill needs sites, a whole number from 1 to 1000");
        cell.start_sites = static_cast<int>(*sites);
    } else if (head->contains("sites")) {
        throw Error(where + ": sites is given for a fill only; other cells give it in [placement]");
    }

    if (auto* pins = head->get_as<toml::array>("pins")) {
        for (const auto& pin : *pins) {
            auto name = pin.value<std::string>();
            if (!name || !is_name(*name)) throw Error(where + ": every pin must be a net name");
            if (*name == "VDD" || *name == "VSS") throw Error(where + ": " + *name + " is a rail, not a pin");
            cell.pins.push_back(*name);
        }
    } else if (head->contains("pins")) {
        throw Error(where + ": pins is not an array");
    }

    const long length_n = rules.nm("Gat_a3");
    const long length_p = rules.nm("Gat_a4");
    const long grid = rules.grid_nm();
    int count_n = 0;
    int count_p = 0;
    std::map<std::string, int> drivers;  // stage output, stage index

    if (auto* stages = doc["stage"].as_array()) {
        int index = 0;
        for (const auto& entry : *stages) {
            auto* stage = entry.as_table();
            std::string at = "layout source " + path + " stage " + std::to_string(index++);
            if (!stage) throw Error(at + " is not a table");
            std::string output = text(*stage, "output", at);
            if (!is_name(output)) throw Error(at + ": output \"" + output + "\" is not a net name");
            auto [driver, first] = drivers.emplace(output, index - 1);
            if (!first)
                throw Error("layout source " + path + " stages " + std::to_string(driver->second) + " and " +
                            std::to_string(index - 1) + " both drive " + output);
            long wn = to_nm(number(*stage, "wn_um", at), grid, at + " wn_um");
            long wp = to_nm(number(*stage, "wp_um", at), grid, at + " wp_um");
            std::string pulldown = text(*stage, "pulldown", at);
            std::string pullup = text(*stage, "pullup", at);
            std::vector<Device> down, up;
            try {
                down = expand_network(pulldown, 'n', "VSS", output, wn, length_n, output + "n", count_n);
                up = expand_network(pullup, 'p', "VDD", output, wp, length_p, output + "p", count_p);
            } catch (const Error& e) {
                throw Error(at + ": " + e.what());
            }
            check_dual(pulldown, pullup, at + " (output " + output + ")");
            for (auto* part : {&down, &up})
                for (auto& device : *part) {
                    device.stage = index - 1;
                    cell.devices.push_back(device);
                }
        }
    } else if (doc.contains("stage")) {
        throw Error("layout source " + path + ": stage must be an array of tables");
    }

    if (auto* devices = doc["device"].as_array()) {
        int index = 0;
        for (const auto& entry : *devices) {
            auto* table = entry.as_table();
            std::string at = "layout source " + path + " device " + std::to_string(index++);
            if (!table) throw Error(at + " is not a table");
            Device device;
            std::string type = text(*table, "type", at);
            if (type != "sg13_hv_nmos" && type != "sg13_hv_pmos")
                throw Error(at + ": type must be sg13_hv_nmos or sg13_hv_pmos, not " + type);
            device.type = type == "sg13_hv_nmos" ? 'n' : 'p';
            device.name = device.type == 'n' ? "MN" + std::to_string(count_n++) : "MP" + std::to_string(count_p++);
            device.gate = text(*table, "gate", at);
            device.source = text(*table, "source", at);
            device.drain = text(*table, "drain", at);
            device.width = to_nm(number(*table, "w_um", at), grid, at + " w_um");
            device.length = device.type == 'n' ? length_n : length_p;
            if (table->contains("fingers")) {
                auto fingers = (*table)["fingers"].value<int64_t>();
                if (!fingers || *fingers < 1 || *fingers > 16)
                    throw Error(at + ": fingers must be a whole number from 1 to 16");
                device.fingers = static_cast<int>(*fingers);
            }
            cell.devices.push_back(device);
        }
    } else if (doc.contains("device")) {
        throw Error("layout source " + path + ": device must be an array of tables");
    }

    if (auto* placement = doc["placement"].as_table()) {
        std::string at = "layout source " + path + " [placement]";
        if (placement->contains("nmos") != placement->contains("pmos"))
            throw Error(at + ": nmos and pmos are given together or not at all");
        for (auto [key, order] : {std::make_pair("nmos", &cell.order_n), std::make_pair("pmos", &cell.order_p)}) {
            if (!placement->contains(key)) continue;
            auto* list = placement->get_as<toml::array>(key);
            if (!list) throw Error(at + ": " + key + " is not an array");
            if (list->empty()) throw Error(at + ": " + key + " is empty");
            for (const auto& entry : *list) {
                auto name = entry.value<std::string>();
                if (!name || !is_name(*name)) throw Error(at + ": every entry of " + key + " must be a gate net");
                order->push_back(*name);
            }
        }
        if (placement->contains("sites")) {
            auto sites = (*placement)["sites"].value<int64_t>();
            if (!sites || *sites < 1 || *sites > 1000) throw Error(at + ": sites must be a whole number from 1 to 1000");
            cell.start_sites = static_cast<int>(*sites);
        }
    } else if (doc.contains("placement")) {
        throw Error("layout source " + path + ": placement must be a table");
    }

    if (auto* routing = doc["routing"].as_table()) {
        std::string at = "layout source " + path + " [routing]";
        for (auto [key, nets] : {std::make_pair("metal2", &cell.metal2), std::make_pair("inner", &cell.inner)}) {
            if (!routing->contains(key)) continue;
            auto* list = routing->get_as<toml::array>(key);
            if (!list) throw Error(at + ": " + key + " is not an array");
            for (const auto& entry : *list) {
                auto name = entry.value<std::string>();
                if (!name || (!is_name(*name) && *name != "*"))
                    throw Error(at + ": every entry of " + key + " must be a net name or \"*\"");
                nets->push_back(*name);
            }
        }
        if (routing->contains("one_diffusion")) {
            auto* list = routing->get_as<toml::array>("one_diffusion");
            if (!list) throw Error(at + ": one_diffusion is not an array");
            for (const auto& entry : *list) {
                auto name = entry.value<std::string>();
                if (!name || !is_name(*name)) throw Error(at + ": every entry of one_diffusion must be a net name");
                cell.one_diffusion.push_back(*name);
            }
        }
    } else if (doc.contains("routing")) {
        throw Error("layout source " + path + ": routing must be a table");
    }

    // ---- Consistency ---------------------------------------------------------

    std::set<std::string> known(cell.pins.begin(), cell.pins.end());
    known.insert("VDD");
    known.insert("VSS");
    for (const auto& d : cell.devices) {
        known.insert(d.drain);
        known.insert(d.source);
    }
    for (const auto& d : cell.devices) {
        if (!is_name(d.gate)) throw Error("layout source " + path + ": gate \"" + d.gate + "\" is not a net name");
        if (!known.count(d.gate))
            throw Error("layout source " + path + ": gate net " + d.gate + " of " + d.name +
                        " is neither a pin nor driven inside the cell");
        long least = rules.device_min_width(d.type);
        if (d.width < least)
            throw Error("layout source " + path + ": " + d.name + " is " + std::to_string(d.width) +
                        " nm wide, under the kit's minimum of " + std::to_string(least) + " nm for " +
                        (d.type == 'n' ? "sg13_hv_nmos" : "sg13_hv_pmos"));
    }
    // rails reach a device only as the source or drain of its own type
    for (const auto& d : cell.devices) {
        const std::string other = d.type == 'n' ? "VDD" : "VSS";
        if (d.source == other || d.drain == other)
            throw Error("layout source " + path + ": " + d.name + " has a terminal on " + other + ", which " +
                        (d.type == 'n' ? "an NMOS" : "a PMOS") + " does not reach in the row");
        if (d.gate == "VDD" || d.gate == "VSS")
            throw Error("layout source " + path + ": the gate of " + d.name + " is on " + d.gate +
                        ", and tie-offs are not modelled");
    }

    // explicit devices share nets among themselves, but never a stage's output
    int explicit_index = 0;
    for (const auto& d : cell.devices) {
        if (d.stage >= 0) continue;
        for (auto [terminal, net] : {std::make_pair("drain", &d.drain), std::make_pair("source", &d.source)}) {
            auto driver = drivers.find(*net);
            if (driver != drivers.end())
                throw Error("layout source " + path + ": device " + std::to_string(explicit_index) + " (" + d.name +
                            ") has its " + terminal + " on " + *net + ", which stage " +
                            std::to_string(driver->second) + " already drives");
        }
        ++explicit_index;
    }

    std::set<std::string> nets(known);
    for (const auto& d : cell.devices) nets.insert(d.gate);
    for (auto [key, list] : {std::make_pair("metal2", &cell.metal2), std::make_pair("inner", &cell.inner),
                             std::make_pair("one_diffusion", &cell.one_diffusion)})
        for (const auto& net : *list)
            if (net != "*" && (!nets.count(net) || net == "VDD" || net == "VSS"))
                throw Error("layout source " + path + " [routing]: " + key + " names " + net +
                            ", which is not a signal net of the cell");
    if (cell.kind == "tap" && !cell.devices.empty())
        throw Error("layout source " + path + ": a tap cell holds no transistors");
    if (cell.kind == "fill" && (!cell.devices.empty() || !cell.pins.empty()))
        throw Error("layout source " + path + ": a fill holds no transistors and no pins");
    if (cell.kind == "logic" && cell.devices.empty())
        throw Error("layout source " + path + ": a logic cell needs transistors");
    for (const auto& pin : cell.pins) {
        bool used = false;
        for (const auto& d : cell.devices)
            used = used || d.gate == pin || d.drain == pin || d.source == pin;
        if (!used) throw Error("layout source " + path + ": pin " + pin + " has no net in the cell");
    }
    return cell;
}

CellSource CellSource::folded(long band_n, long band_p, long grid) const {
    CellSource out = *this;
    out.devices.clear();
    for (const auto& d : devices) {
        long band = d.type == 'n' ? band_n : band_p;
        long count = d.fingers > 0 ? d.fingers : (d.width + band - 1) / band;
        if (count <= 1) {
            out.devices.push_back(d);
            continue;
        }
        // equal fingers on the grid; LVS merges them back into one device
        long each = ((d.width / count + grid - 1) / grid) * grid;
        if (each * count != d.width)
            throw Error("cell " + name + ": " + d.name + " of " + std::to_string(d.width) + " nm does not divide into " +
                        std::to_string(count) + " equal fingers on the " + std::to_string(grid) + " nm grid");
        for (long f = 0; f < count; ++f) {
            Device finger = d;
            finger.name = d.name + "." + std::to_string(f);
            finger.width = each;
            finger.fingers = 1;
            finger.parent = d.name;
            out.devices.push_back(finger);
        }
    }
    return out;
}

}  // namespace onset
