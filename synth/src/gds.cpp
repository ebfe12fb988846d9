// -----------------------------------------------------------------------------
// gds.cpp   GDSII stream writer
// -----------------------------------------------------------------------------
#include "gds.hpp"

#include <cmath>
#include <cstdint>
#include <fstream>
#include <vector>

namespace onset {

namespace {

// ---- Record types ------------------------------------------------------------

enum : uint8_t {
    HEADER = 0x00, BGNLIB = 0x01, LIBNAME = 0x02, UNITS = 0x03, ENDLIB = 0x04, BGNSTR = 0x05,
    STRNAME = 0x06, ENDSTR = 0x07, BOUNDARY = 0x08, TEXT = 0x0C, LAYER = 0x0D, DATATYPE = 0x0E,
    XY = 0x10, ENDEL = 0x11, TEXTTYPE = 0x16, STRING = 0x19
};
enum : uint8_t { NO_DATA = 0x00, INT16 = 0x02, INT32 = 0x03, REAL8 = 0x05, ASCII = 0x06 };

class Stream {
public:
    void record(uint8_t type, uint8_t data, const std::vector<uint8_t>& payload) {
        size_t length = payload.size() + 4;
        if (length > 0xFFFF) throw Error("GDS record too long");
        bytes_.push_back(static_cast<uint8_t>(length >> 8));
        bytes_.push_back(static_cast<uint8_t>(length & 0xFF));
        bytes_.push_back(type);
        bytes_.push_back(data);
        bytes_.insert(bytes_.end(), payload.begin(), payload.end());
    }
    void int16s(uint8_t type, const std::vector<int>& values) {
        std::vector<uint8_t> p;
        for (int v : values) {
            p.push_back(static_cast<uint8_t>((v >> 8) & 0xFF));
            p.push_back(static_cast<uint8_t>(v & 0xFF));
        }
        record(type, INT16, p);
    }
    void int32s(uint8_t type, const std::vector<long>& values) {
        std::vector<uint8_t> p;
        for (long v : values) {
            uint32_t w = static_cast<uint32_t>(static_cast<int32_t>(v));
            for (int shift = 24; shift >= 0; shift -= 8) p.push_back(static_cast<uint8_t>((w >> shift) & 0xFF));
        }
        record(type, INT32, p);
    }
    void text(uint8_t type, std::string s) {
        if (s.size() % 2) s.push_back('\0');
        record(type, ASCII, std::vector<uint8_t>(s.begin(), s.end()));
    }
    void reals(uint8_t type, const std::vector<double>& values) {
        std::vector<uint8_t> p;
        for (double v : values) {
            auto r = real8(v);
            p.insert(p.end(), r.begin(), r.end());
        }
        record(type, REAL8, p);
    }
    const std::vector<uint8_t>& bytes() const { return bytes_; }

private:
    // excess-64 base-16 floating point
    static std::vector<uint8_t> real8(double value) {
        std::vector<uint8_t> out(8, 0);
        if (value == 0.0) return out;
        bool negative = value < 0;
        double mantissa = std::fabs(value);
        int exponent = 64;
        while (mantissa >= 1.0) {
            mantissa /= 16.0;
            ++exponent;
        }
        while (mantissa < 1.0 / 16.0) {
            mantissa *= 16.0;
            --exponent;
        }
        uint64_t bits = static_cast<uint64_t>(std::llround(std::ldexp(mantissa, 56)));
        if (bits >> 56) {
            bits >>= 4;
            ++exponent;
        }
        out[0] = static_cast<uint8_t>((negative ? 0x80 : 0) | (exponent & 0x7F));
        for (int i = 1; i < 8; ++i) out[i] = static_cast<uint8_t>((bits >> (8 * (7 - i))) & 0xFF);
        return out;
    }

    std::vector<uint8_t> bytes_;
};

}  // namespace

void write_gds(const CellLayout& layout, const std::string& path) {
    Stream s;
    const std::vector<int> stamp(12, 0);

    s.int16s(HEADER, {600});
    s.int16s(BGNLIB, stamp);
    s.text(LIBNAME, "ONSET");
    s.reals(UNITS, {1e-3, 1e-9});
    s.int16s(BGNSTR, stamp);
    s.text(STRNAME, layout.name);

    // ---- Polygons ------------------------------------------------------------

    for (const auto& [key, set] : layout.layers) {
        std::vector<Polygon> polygons;
        set.get_polygons(polygons);
        for (const auto& polygon : polygons) {
            std::vector<long> xy;
            for (auto it = polygon.begin(); it != polygon.end(); ++it) {
                xy.push_back(boost::polygon::x(*it));
                xy.push_back(boost::polygon::y(*it));
            }
            if (xy.size() < 8) throw Error("degenerate polygon on layer " + std::to_string(key.first));
            xy.push_back(xy[0]);
            xy.push_back(xy[1]);
            s.record(BOUNDARY, NO_DATA, {});
            s.int16s(LAYER, {key.first});
            s.int16s(DATATYPE, {key.second});
            s.int32s(XY, xy);
            s.record(ENDEL, NO_DATA, {});
        }
    }

    // ---- Labels --------------------------------------------------------------

    for (const auto& label : layout.labels) {
        s.record(TEXT, NO_DATA, {});
        s.int16s(LAYER, {layer::metal1_label.first});
        s.int16s(TEXTTYPE, {layer::metal1_label.second});
        s.int32s(XY, {label.x, label.y});
        s.text(STRING, label.text);
        s.record(ENDEL, NO_DATA, {});
    }

    s.record(ENDSTR, NO_DATA, {});
    s.record(ENDLIB, NO_DATA, {});

    std::ofstream out(path, std::ios::binary);
    if (!out) throw Error("cannot write " + path);
    out.write(reinterpret_cast<const char*>(s.bytes().data()), static_cast<std::streamsize>(s.bytes().size()));
    if (!out) throw Error("cannot write " + path);
}

}  // namespace onset
