#include <cmath>
#include <cstdint>
#include <ctime>
#include <fstream>
#include <set>

#include "geom/writers.hpp"

namespace tarsize::geom {

namespace {

enum Record : std::uint16_t {
    HEADER = 0x0002, BGNLIB = 0x0102, LIBNAME = 0x0206, UNITS = 0x0305, ENDLIB = 0x0400,
    BGNSTR = 0x0502, STRNAME = 0x0606, ENDSTR = 0x0700, BOUNDARY = 0x0800, SREF = 0x0A00,
    TEXT = 0x0C00, LAYER = 0x0D02, DATATYPE = 0x0E02, XY = 0x1003, ENDEL = 0x1100,
    SNAME = 0x1206, TEXTTYPE = 0x1602, PRESENTATION = 0x1701, STRING = 0x1906, STRANS = 0x1A01,
    MAG = 0x1B05, ANGLE = 0x1C05,
};

class Stream {
  public:
    explicit Stream(const std::filesystem::path &path) : out_(path, std::ios::binary) {
        if (!out_) throw std::runtime_error("cannot write " + path.string());
    }

    void record(Record type, const std::string &payload = {}) {
        std::size_t length = 4 + payload.size();
        if (length > 0xFFFF) throw std::runtime_error("GDS record too long");
        put16(static_cast<std::uint16_t>(length));
        put16(type);
        out_.write(payload.data(), static_cast<std::streamsize>(payload.size()));
    }

    static std::string i16(std::initializer_list<int> values) {
        std::string bytes;
        for (int v : values) {
            auto u = static_cast<std::uint16_t>(static_cast<std::int16_t>(v));
            bytes += static_cast<char>(u >> 8);
            bytes += static_cast<char>(u & 0xFF);
        }
        return bytes;
    }

    static std::string i32(const std::vector<Coord> &values) {
        std::string bytes;
        for (Coord v : values) {
            if (v > INT32_MAX || v < INT32_MIN) throw std::runtime_error("coordinate out of GDS range");
            auto u = static_cast<std::uint32_t>(static_cast<std::int32_t>(v));
            for (int shift = 24; shift >= 0; shift -= 8) bytes += static_cast<char>((u >> shift) & 0xFF);
        }
        return bytes;
    }

    // GDS II eight-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa
    static std::string real8(double value) {
        std::uint64_t bits = 0;
        if (value != 0.0) {
            bool negative = value < 0;
            double magnitude = std::fabs(value);
            int exponent = 0;
            while (magnitude >= 1.0) magnitude /= 16.0, ++exponent;
            while (magnitude < 1.0 / 16.0) magnitude *= 16.0, --exponent;
            auto mantissa = static_cast<std::uint64_t>(std::llround(std::ldexp(magnitude, 56)));
            if (mantissa >> 56) mantissa >>= 4, ++exponent;
            bits = (static_cast<std::uint64_t>(negative) << 63) |
                   (static_cast<std::uint64_t>(exponent + 64) << 56) | mantissa;
        }
        std::string bytes;
        for (int shift = 56; shift >= 0; shift -= 8) bytes += static_cast<char>((bits >> shift) & 0xFF);
        return bytes;
    }

    static std::string text(std::string value) {
        if (value.size() % 2) value += '\0';
        return value;
    }

  private:
    void put16(std::uint16_t v) {
        out_.put(static_cast<char>(v >> 8));
        out_.put(static_cast<char>(v & 0xFF));
    }
    std::ofstream out_;
};

void collect(const Cell &cell, std::vector<const Cell *> &order, std::set<const Cell *> &seen) {
    if (seen.count(&cell)) return;
    seen.insert(&cell);
    for (const Instance &inst : cell.instances()) collect(*inst.cell, order, seen);
    order.push_back(&cell);
}

void stream_transform(Orient orient, bool &reflect, int &angle) {
    switch (orient) {
    case Orient::R0: reflect = false, angle = 0; break;
    case Orient::R90: reflect = false, angle = 90; break;
    case Orient::R180: reflect = false, angle = 180; break;
    case Orient::R270: reflect = false, angle = 270; break;
    case Orient::MX: reflect = true, angle = 0; break;
    case Orient::MXR90: reflect = true, angle = 90; break;
    case Orient::MY: reflect = true, angle = 180; break;
    case Orient::MYR90: reflect = true, angle = 270; break;
    }
}

}  // namespace

void write_gds(const std::filesystem::path &path, const std::string &library, const Cell &top,
               const LayerLookup &lookup) {
    std::vector<const Cell *> order;
    std::set<const Cell *> seen;
    collect(top, order, seen);

    // resolve every layer before writing, so an unknown one leaves no partial file
    for (const Cell *cell : order) {
        for (const Shape &shape : cell->shapes()) lookup(shape.layer);
        for (const Label &label : cell->labels()) lookup(label.layer);
    }

    Stream gds(path);
    // fixed time stamp keeps rebuilt files identical
    std::string stamp = Stream::i16({2026, 1, 1, 0, 0, 0, 2026, 1, 1, 0, 0, 0});
    gds.record(HEADER, Stream::i16({600}));
    gds.record(BGNLIB, stamp);
    gds.record(LIBNAME, Stream::text(library));
    gds.record(UNITS, Stream::real8(1e-3) + Stream::real8(1e-9));

    for (const Cell *cell : order) {
        gds.record(BGNSTR, stamp);
        gds.record(STRNAME, Stream::text(cell->name()));
        for (const Shape &shape : cell->shapes()) {
            LayerPair number = lookup(shape.layer);
            const Rect &r = shape.rect;
            gds.record(BOUNDARY);
            gds.record(LAYER, Stream::i16({number.layer}));
            gds.record(DATATYPE, Stream::i16({number.datatype}));
            gds.record(XY, Stream::i32({r.x0, r.y0, r.x1, r.y0, r.x1, r.y1, r.x0, r.y1, r.x0, r.y0}));
            gds.record(ENDEL);
        }
        for (const Label &label : cell->labels()) {
            LayerPair number = lookup(label.layer);
            gds.record(TEXT);
            gds.record(LAYER, Stream::i16({number.layer}));
            gds.record(TEXTTYPE, Stream::i16({number.datatype}));
            gds.record(PRESENTATION, Stream::i16({0x0005}));  // centre, middle
            gds.record(XY, Stream::i32({label.at.x, label.at.y}));
            gds.record(STRING, Stream::text(label.text));
            gds.record(ENDEL);
        }
        for (const Instance &inst : cell->instances()) {
            bool reflect = false;
            int angle = 0;
            stream_transform(inst.orient, reflect, angle);
            gds.record(SREF);
            gds.record(SNAME, Stream::text(inst.cell->name()));
            if (reflect || angle) {
                gds.record(STRANS, Stream::i16({reflect ? 0x8000 : 0}));
                if (angle) gds.record(ANGLE, Stream::real8(angle));
            }
            gds.record(XY, Stream::i32({inst.origin.x, inst.origin.y}));
            gds.record(ENDEL);
        }
        gds.record(ENDSTR);
    }
    gds.record(ENDLIB);
}

}  // namespace tarsize::geom
