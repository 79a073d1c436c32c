// GDSII writer

#include <cmath>
#include <cstdint>
#include <fstream>

#include "layout/gds_layers.h"
#include "layout/writers.h"
#include "util/error.h"

namespace folsa {

namespace {

class GdsStream {
public:
    explicit GdsStream(const std::string& path) : out_(path, std::ios::binary), path_(path) {
        if (!out_) throw Error(path + ": cannot write");
    }

    void record(uint16_t type, const std::string& payload) {
        uint16_t length = static_cast<uint16_t>(payload.size() + 4);
        put16(length);
        put16(type);
        out_.write(payload.data(), static_cast<std::streamsize>(payload.size()));
    }
    void empty(uint16_t type) { record(type, ""); }
    void int16s(uint16_t type, std::initializer_list<int> values) {
        std::string payload;
        for (int v : values) append16(payload, static_cast<uint16_t>(v));
        record(type, payload);
    }
    void int32s(uint16_t type, const std::vector<long long>& values) {
        std::string payload;
        for (long long v : values) {
            uint32_t u = static_cast<uint32_t>(static_cast<int32_t>(v));
            for (int shift = 24; shift >= 0; shift -= 8) payload.push_back(static_cast<char>((u >> shift) & 0xff));
        }
        record(type, payload);
    }
    void text(uint16_t type, std::string value) {
        if (value.size() % 2) value.push_back('\0');
        record(type, value);
    }
    void reals(uint16_t type, std::initializer_list<double> values) {
        std::string payload;
        for (double v : values) payload += real8(v);
        record(type, payload);
    }
    void close() {
        out_.close();
        if (!out_) throw Error(path_ + ": write failed");
    }

private:
    static void append16(std::string& s, uint16_t v) {
        s.push_back(static_cast<char>(v >> 8));
        s.push_back(static_cast<char>(v & 0xff));
    }
    void put16(uint16_t v) {
        std::string s;
        append16(s, v);
        out_.write(s.data(), 2);
    }
    // excess-64, base-16 floating point
    static std::string real8(double value) {
        std::string bytes(8, '\0');
        if (value == 0) return bytes;
        bool negative = value < 0;
        value = std::fabs(value);
        int exponent = 64;
        while (value >= 1) {
            value /= 16;
            ++exponent;
        }
        while (value < 1.0 / 16) {
            value *= 16;
            --exponent;
        }
        uint64_t mantissa = static_cast<uint64_t>(std::llround(value * std::pow(2.0, 56)));
        bytes[0] = static_cast<char>((negative ? 0x80 : 0) | exponent);
        for (int i = 1; i < 8; ++i) bytes[i] = static_cast<char>((mantissa >> (8 * (7 - i))) & 0xff);
        return bytes;
    }

    std::ofstream out_;
    std::string path_;
};

}  // namespace

void write_gds(const CellLayout& cell, const std::string& path) {
    std::vector<GdsShape> shapes;
    std::vector<GdsText> texts;
    gds_geometry(cell, shapes, texts);

    // fixed dates keep rebuilds byte-identical
    GdsStream gds(path);
    gds.int16s(0x0002, {600});
    gds.int16s(0x0102, {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0});
    gds.text(0x0206, cell.name);
    gds.reals(0x0305, {1e-3, 1e-9});
    gds.int16s(0x0502, {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0});
    gds.text(0x0606, cell.name);

    for (const auto& shape : shapes) {
        const Rect& r = shape.rect;
        gds.empty(0x0800);
        gds.int16s(0x0D02, {shape.layer});
        gds.int16s(0x0E02, {shape.datatype});
        gds.int32s(0x1003, {r.x0, r.y0, r.x1, r.y0, r.x1, r.y1, r.x0, r.y1, r.x0, r.y0});
        gds.empty(0x1100);
    }
    for (const auto& label : texts) {
        gds.empty(0x0C00);
        gds.int16s(0x0D02, {label.layer});
        gds.int16s(0x1602, {label.datatype});
        gds.int32s(0x1003, {label.x, label.y});
        gds.text(0x1906, label.text);
        gds.empty(0x1100);
    }

    gds.empty(0x0700);
    gds.empty(0x0400);
    gds.close();
}

}  // namespace folsa
