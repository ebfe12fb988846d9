// -----------------------------------------------------------------------------
// rules.cpp   Kit rule values read from the DRC deck
// -----------------------------------------------------------------------------
#include "rules.hpp"

#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>

#include <nlohmann/json.hpp>

namespace onset {

namespace {

// ---- Rules read from the JSON ------------------------------------------------

const char* const json_keys[] = {
    "grid",  "Act_a", "Act_b", "Act_c", "Act_d", "Gat_a3", "Gat_a4", "Gat_b", "Gat_b1", "Gat_c",
    "Gat_d", "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e",  "Cnt_f",  "M1_a",  "M1_b",   "M1_c1",
    "M1_d",  "V1_a",  "V1_b",  "V1_c",  "V1_c1", "pSD_a", "pSD_c",  "pSD_d",  "pSD_d1", "pSD_i1", "pSD_j1",
    "pSD_k", "pSD_b", "pSD_c1", "TGO_a", "TGO_c", "NW_f1_digibnd", "Mn_a", "Mn_b", "Mn_c", "Mn_d"};

// ---- Rules stated only in descriptions of the maximal deck -------------------

const char* const described_rules[] = {"NW.c1.dig", "NW.d1.dig", "NW.e1.dig", "M2.c1"};

std::string slurp(const std::string& path, const char* what) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error(std::string("cannot read ") + what + " " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace

long to_nm(double um, long grid_nm, const std::string& what) {
    double nm = um * 1000.0;
    long rounded = std::lround(nm);
    if (std::fabs(nm - rounded) > 1e-6 || (grid_nm > 0 && rounded % grid_nm != 0))
        throw Error(what + " = " + std::to_string(um) + " um is not on the " +
                    std::to_string(grid_nm) + " nm grid");
    return rounded;
}

Rules Rules::load(const std::string& json_path, const std::string& maximal_path,
                  const std::string& devices_path) {
    Rules rules;
    rules.json_path_ = json_path;

    nlohmann::json doc;
    try {
        doc = nlohmann::json::parse(slurp(json_path, "rule file"));
    } catch (const nlohmann::json::exception& e) {
        throw Error("rule file " + json_path + " is not JSON: " + e.what());
    }
    if (!doc.contains("drc_rules") || !doc["drc_rules"].is_object())
        throw Error("rule file " + json_path + " has no drc_rules object");
    const auto& table = doc["drc_rules"];
    for (const char* key : json_keys) {
        if (!table.contains(key) || !table[key].is_number())
            throw Error("rule file " + json_path + " has no numeric value for " + key);
        rules.values_[key] = table[key].get<double>();
    }

    std::string deck = slurp(maximal_path, "rule deck");
    for (const char* rule : described_rules) {
        std::string escaped = std::regex_replace(std::string(rule), std::regex("\\."), "\\.");
        std::regex pattern("output\\(\"" + escaped + "\", \"[^\"]*= *([0-9.]+)\"\\)");
        std::smatch match;
        if (!std::regex_search(deck, match, pattern))
            throw Error("rule deck " + maximal_path + " states no value for " + rule);
        std::string key = std::regex_replace(std::string(rule), std::regex("\\."), "_");
        rules.values_[key] = std::stod(match[1].str());
    }

    rules.grid_ = std::lround(rules.values_["grid"] * 1000.0);
    if (rules.grid_ <= 0) throw Error("rule file " + json_path + " gives a grid of zero");

    // device minima of the kit's PCells, written as "0.30u"
    nlohmann::json devices;
    try {
        devices = nlohmann::json::parse(slurp(devices_path, "device file"));
    } catch (const nlohmann::json::exception& e) {
        throw Error("device file " + devices_path + " is not JSON: " + e.what());
    }
    for (auto [key, target] : {std::make_pair("nmosHV_minW", &rules.min_width_n_),
                               std::make_pair("pmosHV_minW", &rules.min_width_p_)}) {
        std::smatch match;
        std::string text;
        if (devices.contains("techParams") && devices["techParams"].contains(key) &&
            devices["techParams"][key].is_string())
            text = devices["techParams"][key].get<std::string>();
        if (!std::regex_match(text, match, std::regex("([0-9]*\\.?[0-9]+)u")))
            throw Error("device file " + devices_path + " has no width in microns for " + key);
        *target = to_nm(std::stod(match[1].str()), rules.grid_, std::string("device minimum ") + key);
    }
    return rules;
}

long Rules::nm(const std::string& name) const {
    auto it = values_.find(name);
    if (it == values_.end()) throw Error("rule " + name + " was not loaded from " + json_path_);
    return to_nm(it->second, grid_, "rule " + name);
}

long Rules::area_nm2(const std::string& name) const {
    auto it = values_.find(name);
    if (it == values_.end()) throw Error("rule " + name + " was not loaded from " + json_path_);
    return std::lround(std::ceil(it->second * 1e6 - 1e-6));
}

}  // namespace onset
