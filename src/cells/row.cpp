#include "cells/row.hpp"

#include <algorithm>
#include <stdexcept>

namespace tarsize::cells {

namespace {

Coord round_up(Coord value, Coord grid) { return ((value + grid - 1) / grid) * grid; }

}  // namespace

RowBuilder::RowBuilder(const tech::Kit &kit, const tech::Template &row, const std::string &name)
    : kit_(kit), row_(row), cell_(name, kit.lef.grid) {
    cont_ = rule("Cnt_a");
    cont_space_ = rule("Cnt_b");
    cont_enclosure_ = rule("Cnt_c");
    endcap_ = rule("M1_c1");
    if (row_.site_width != kit.lef.site.width || row_.height != kit.lef.site.height)
        throw tech::KitError("template row does not match the kit's " + kit.lef.site.name);

    // PMOS diffusion starts where the well and the PMOS implant both enclose it
    pbot_ = std::max(row_.nwell_y0 + rule("NW_c"), row_.pmos_psd_y0 + rule("pSD_i"));

    // Band: a pad level over each half, with metal clear of the diffusion strips
    Coord strip_reach = endcap_ - cont_enclosure_;  // strip end past the diffusion edge
    Coord low_metal = strip_reach + rule("M1_b");
    Coord low_pad = low_metal + endcap_ - rule("Cnt_d");
    low_pad = std::max({low_pad, rule("Gat_d"), rule("Cnt_e") - rule("Cnt_d")});
    Coord pad = cont_ + 2 * rule("Cnt_d");
    Coord band = 2 * (low_pad + pad) + rule("Gat_b");
    ntop_ = pbot_ - band;
    Coord ntop_limit = std::min(row_.nwell_y0 - rule("NW_d"), row_.pmos_psd_y0 - rule("pSD_j"));
    if (ntop_ > ntop_limit) throw tech::KitError(name + ": band does not fit between the wells");
}

// Diffusion keeps half the Activ space from the cell side, and the implants and well
// reach past the side by less than their enclosures.
Coord RowBuilder::diffusion_edge() const {
    Coord edge = round_up(rule("Act_b") / 2, kit_.lef.grid);
    edge = std::max(edge, rule("pSD_c") - row_.pmos_psd_overhang);
    edge = std::max(edge, rule("NW_c") - row_.nwell_overhang);
    return edge;
}

Rect RowBuilder::contact_box(Coord x, Level level) const {
    Rect p = pad_box(x, level);
    Coord d = rule("Cnt_d");
    return {x - cont_ / 2, p.y0 + d, x + cont_ / 2, p.y1 - d};
}

Rect RowBuilder::pad_box(Coord x, Level level) const {
    Coord pad = cont_ + 2 * rule("Cnt_d");
    Coord strip_reach = endcap_ - cont_enclosure_;
    Coord gap = std::max({strip_reach + rule("M1_b") + endcap_ - rule("Cnt_d"), rule("Gat_d"),
                          rule("Cnt_e") - rule("Cnt_d")});
    if (level == Level::Low) return {x - pad / 2, ntop_ + gap, x + pad / 2, ntop_ + gap + pad};
    return {x - pad / 2, pbot_ - gap - pad, x + pad / 2, pbot_ - gap};
}

Rect RowBuilder::metal_box(Coord x0, Coord x1, Level level) const {
    Rect c = contact_box(x0, level);
    return {x0, c.y0 - endcap_, x1, c.y1 + endcap_};
}

Rect RowBuilder::gate_contact(Coord x, Level level, const std::string &net) {
    Rect c = contact_box(x, level);
    return poly_contact(x, (c.y0 + c.y1) / 2, net);
}

Rect RowBuilder::poly_contact(Coord x, Coord y, const std::string &net) {
    Rect c{x - cont_ / 2, y - cont_ / 2, x + cont_ / 2, y + cont_ / 2};
    Coord d = rule("Cnt_d");
    cell_.add("Cont.drawing", c);
    poly({c.x0 - d, c.y0 - d, c.x1 + d, c.y1 + d});
    metal({c.x0, c.y0 - endcap_, c.x1, c.y1 + endcap_}, net);
    return c;
}

void RowBuilder::gate_reach(std::size_t slot, Level level) {
    const Slot &s = slots_.at(slot);
    Coord half = s.l / 2;
    Coord x = gate_x(slot);
    Rect pad = pad_box(x, level);
    if (s.wp > 0 && s.wn == 0) poly({x - half, pad.y0, x + half, pbot_});
    else if (s.wn > 0 && s.wp == 0) poly({x - half, ntop_, x + half, pad.y1});
    else throw std::logic_error(cell_.name() + ": gate_reach is for one-sided gates");
}

Rect RowBuilder::strip(std::size_t column, bool pmos) const {
    const Rect &r = pmos ? pstrip_.at(column) : nstrip_.at(column);
    if (r.empty()) throw std::logic_error(cell_.name() + ": column has no diffusion strip");
    return r;
}

// A finger too narrow to hold a contact gets a pad of contactable diffusion at each of its
// columns, and those columns stand back so the pad keeps Gat_d from the narrow gate's poly.
bool RowBuilder::beside_narrow(std::size_t index) const {
    Coord contactable = cont_ + 2 * cont_enclosure_;
    for (std::size_t slot : {index - 1, index}) {
        if (slot >= slots_.size()) continue;
        for (Coord w : {slots_[slot].wn, slots_[slot].wp})
            if (w > 0 && w < contactable) return true;
    }
    return false;
}

Coord RowBuilder::half_column(std::size_t index) const {
    if (cols_.at(index).open) return rule("Gat_b") / 2;
    Coord half = cont_ / 2 + rule("Cnt_f");
    if (beside_narrow(index)) half = std::max(half, cont_ / 2 + cont_enclosure_ + rule("Gat_d"));
    return half;
}

Coord RowBuilder::gate_x(std::size_t slot) const {
    const Slot &s = slots_.at(slot);
    if (s.wn == 0 && s.wp == 0) return (xs_.at(slot) + xs_.at(slot + 1)) / 2;
    return xs_.at(slot) + half_column(slot) + s.length() / 2;
}

void RowBuilder::columns(std::vector<Column> cols, std::vector<Slot> slots) {
    if (slots.size() + 1 != cols.size()) throw std::logic_error("one gate slot between each pair of columns");
    cols_ = std::move(cols);
    slots_ = std::move(slots);

    // A size off the grid would be snapped in the layout and differ from the CDL by less
    // than LVS notices, and a gate is centred on the grid, so its length takes two grid steps.
    Coord grid = kit_.lef.grid;
    for (const Slot &s : slots_) {
        bool gated = s.wn > 0 || s.wp > 0;
        if (s.wn % grid || s.wp % grid || (gated && (s.l % (2 * grid) || s.lp % (2 * grid))))
            throw tech::KitError(cell_.name() + ": a finger of " + s.net + " is off the manufacturing grid");
        if (gated && (s.l < rule("Gat_a") || (s.lp > 0 && s.lp < rule("Gat_a"))))
            throw tech::KitError(cell_.name() + ": gate " + s.net + " shorter than the kit's minimum");
        if ((s.wn > 0 && s.wn < rule("Act_a")) || (s.wp > 0 && s.wp < rule("Act_a")))
            throw tech::KitError(cell_.name() + ": a finger of " + s.net + " is narrower than the kit's minimum");
    }

    // An open node carries no contact, so both its gates must be there and equally wide.
    for (std::size_t i = 0; i < cols_.size(); ++i) {
        if (!cols_[i].open) continue;
        if (i == 0 || i + 1 == cols_.size() || !cols_[i].p.empty())
            throw std::logic_error(cell_.name() + ": an open column lies between two NMOS gates");
        const Slot &left = slots_[i - 1], &right = slots_[i];
        if (left.wn == 0 || right.wn == 0 || left.wp || right.wp)
            throw std::logic_error(cell_.name() + ": an open column lies between two NMOS gates");
        if (left.wn != right.wn)
            throw tech::KitError(cell_.name() + ": series gates " + left.net + " and " + right.net +
                                 " share an open node, so they must be equally wide");
    }

    // column positions: contacted or open halves around each gate, a plain break elsewhere
    Coord split = std::max(cont_ + 2 * cont_enclosure_ + rule("Act_b"), cont_ + 2 * rule("Cnt_f") + rule("Gat_a"));
    xs_.assign(cols_.size(), 0);
    xs_[0] = diffusion_edge() + cont_enclosure_ + cont_ / 2;
    for (std::size_t i = 0; i < slots_.size(); ++i) {
        const Slot &s = slots_[i];
        bool gated = s.wn > 0 || s.wp > 0;
        xs_[i + 1] = xs_[i] + (gated ? half_column(i) + s.length() + half_column(i + 1) : split);
    }

    Coord nbottom_limit = std::max(row_.sub_psd_y1 + rule("pSD_j"), row_.sub_tie_y1 + rule("Act_b"));
    Coord ptop_limit = std::min(row_.pmos_psd_y1 - rule("pSD_i"), row_.well_tie_y0 - rule("Act_b"));
    Coord reach = cont_ / 2 + cont_enclosure_;

    // diffusion and gates
    for (std::size_t i = 0; i < slots_.size(); ++i) {
        const Slot &s = slots_[i];
        Coord left = column_x(i) - reach, right = column_x(i + 1) + reach;
        Coord x = gate_x(i), half = s.l / 2, half_p = s.pmos_length() / 2;
        // Where a wider finger meets a narrower one, its diffusion stops at its own drain
        // extension, to keep clear of the narrower gate's poly.
        auto span = [&](Coord w, bool pmos) {
            Coord x0 = left, x1 = right;
            Coord h = pmos ? half_p : half;
            Coord stop = x - h - rule("Act_c");
            Coord go = x + h + rule("Act_c");
            if (i > 0) {
                Coord before = pmos ? slots_[i - 1].wp : slots_[i - 1].wn;
                if (before > 0 && before < w) x0 = std::max(x0, stop);
            }
            if (i + 1 < slots_.size()) {
                Coord after = pmos ? slots_[i + 1].wp : slots_[i + 1].wn;
                if (after > 0 && after < w) x1 = std::min(x1, go);
            }
            return std::make_pair(x0, x1);
        };
        if (s.wn > 0) {
            if (ntop_ - s.wn < nbottom_limit)
                throw tech::KitError(cell_.name() + ": NMOS finger of " + s.net + " too wide for the row");
            if (cols_[i].n.empty() || cols_[i + 1].n.empty())
                throw std::logic_error(cell_.name() + ": NMOS gate without diffusion on both sides");
            auto [x0, x1] = span(s.wn, false);
            cell_.add("Activ.drawing", {x0, ntop_ - s.wn, x1, ntop_});
        }
        if (s.wp > 0) {
            if (pbot_ + s.wp > ptop_limit)
                throw tech::KitError(cell_.name() + ": PMOS finger of " + s.net + " too wide for the row");
            if (cols_[i].p.empty() || cols_[i + 1].p.empty())
                throw std::logic_error(cell_.name() + ": PMOS gate without diffusion on both sides");
            auto [x0, x1] = span(s.wp, true);
            cell_.add("Activ.drawing", {x0, pbot_, x1, pbot_ + s.wp});
        }
        Coord endcap = rule("Gat_c");
        if (s.wn > 0 && s.wp > 0 && half_p != half) {
            Coord middle = (ntop_ + pbot_) / 2;
            poly({x - half, ntop_ - s.wn - endcap, x + half, middle + half_p});
            poly({x - half_p, middle - half_p, x + half_p, pbot_ + s.wp + endcap});
        } else if (s.wn > 0 && s.wp > 0)
            poly({x - half, ntop_ - s.wn - endcap, x + half, pbot_ + s.wp + endcap});
        else if (s.wn > 0)
            poly({x - half, ntop_ - s.wn - endcap, x + half, ntop_});
        else if (s.wp > 0)
            poly({x - half_p, pbot_, x + half_p, pbot_ + s.wp + endcap});
    }

    // contacts and strips
    nstrip_.assign(cols_.size(), Rect{});
    pstrip_.assign(cols_.size(), Rect{});
    for (std::size_t i = 0; i < cols_.size(); ++i) {
        const Column &c = cols_[i];
        if (c.open) continue;
        if (!c.n.empty()) contacts(i, false, c.n);
        if (!c.p.empty()) contacts(i, true, c.p);
        if (!c.n.empty() && c.n == c.p) {
            Rect n = nstrip_[i], p = pstrip_[i];
            metal({n.x0, n.y0, n.x1, p.y1}, c.n);
        }
    }
}

void RowBuilder::contacts(std::size_t index, bool pmos, const std::string &net) {
    Coord height = 0;
    bool found = false;
    for (std::size_t slot : {index - 1, index}) {
        if (slot >= slots_.size()) continue;
        Coord w = pmos ? slots_[slot].wp : slots_[slot].wn;
        if (w <= 0) continue;
        height = found ? std::min(height, w) : w;
        found = true;
    }
    if (!found) throw std::logic_error(cell_.name() + ": diffusion column with no gate beside it");

    Coord contactable = cont_ + 2 * cont_enclosure_;
    if (height < contactable) {
        height = contactable;
        Coord x = column_x(index), reach = cont_ / 2 + cont_enclosure_;
        Coord pad_y0 = pmos ? pbot_ : ntop_ - height;
        cell_.add("Activ.drawing", {x - reach, pad_y0, x + reach, pad_y0 + height});
    }
    Coord y0 = pmos ? pbot_ : ntop_ - height;
    Coord room = height - 2 * cont_enclosure_;
    Coord count = (room - cont_) / (cont_ + cont_space_) + 1;
    Coord span = count * cont_ + (count - 1) * cont_space_;
    Coord slack = room - span;
    Place place = pmos ? Place::Middle : cols_[index].n_at;
    Coord offset = place == Place::Bottom ? 0 : place == Place::Top ? slack : geom::snap(slack / 2, 2 * kit_.lef.grid);
    Coord start = y0 + cont_enclosure_ + offset;
    Coord x = column_x(index);
    for (Coord k = 0; k < count; ++k) {
        Coord y = start + k * (cont_ + cont_space_);
        cell_.add("Cont.drawing", {x - cont_ / 2, y, x + cont_ / 2, y + cont_});
    }
    Rect strip{x - cont_ / 2, start - endcap_, x + cont_ / 2, start + span + endcap_};

    // source columns run straight to their rail
    if (net == "VSS" && !pmos) strip.y0 = row_.vss_rail_y0;
    if (net == "VDD" && pmos) strip.y1 = row_.vdd_rail_y1;
    metal(strip, net);
    (pmos ? pstrip_ : nstrip_)[index] = strip;
}

geom::Cell RowBuilder::finish(const std::vector<std::string> &pin_nets) {
    Coord site = row_.site_width;
    Coord used = xs_.back() + cont_ / 2 + cont_enclosure_ + diffusion_edge();
    for (const geom::Shape &s : cell_.shapes()) used = std::max(used, s.rect.x1 + rule("M1_b") / 2);
    Coord sites = (used + site - 1) / site;
    width_ = sites * site;
    Coord w = width_;

    // rails and ties
    metal({0, row_.vss_rail_y0, w, row_.vss_rail_y1}, "VSS");
    metal({0, row_.vdd_rail_y0, w, row_.vdd_rail_y1}, "VDD");
    cell_.add("Activ.drawing", {0, row_.sub_tie_y0, w, row_.sub_tie_y1});
    cell_.add("Activ.drawing", {0, row_.well_tie_y0, w, row_.well_tie_y1});
    Coord half = row_.tie_contact_size / 2;
    for (Coord k = 0; k < sites; ++k) {
        Coord x0 = k * site + row_.tie_contact_x0, x1 = k * site + row_.tie_contact_x1;
        cell_.add("Cont.drawing", {x0, row_.tie_contact_vss_y - half, x1, row_.tie_contact_vss_y + half});
        cell_.add("Cont.drawing", {x0, row_.tie_contact_vdd_y - half, x1, row_.tie_contact_vdd_y + half});
    }

    // wells and implants
    cell_.add("pSD.drawing", {-row_.sub_psd_overhang, row_.sub_psd_y0, w + row_.sub_psd_overhang, row_.sub_psd_y1});
    cell_.add("pSD.drawing", {-row_.pmos_psd_overhang, row_.pmos_psd_y0, w + row_.pmos_psd_overhang, row_.pmos_psd_y1});
    cell_.add("NWell.drawing", {-row_.nwell_overhang, row_.nwell_y0, w + row_.nwell_overhang, row_.nwell_y1});
    cell_.add("prBoundary.boundary", {0, 0, w, row_.height});

    // pins: every metal shape of a pin net, labelled in the largest of them
    std::vector<geom::Shape> metal_shapes = cell_.shapes_on("Metal1.drawing");
    for (const std::string &net : pin_nets) {
        const geom::Shape *largest = nullptr;
        for (const geom::Shape &s : metal_shapes) {
            if (s.net != net) continue;
            cell_.add("Metal1.pin", s.rect, net);
            if (!largest || s.rect.width() * s.rect.height() > largest->rect.width() * largest->rect.height())
                largest = &s;
        }
        if (!largest) throw std::logic_error(cell_.name() + ": pin " + net + " has no metal");
        const Rect &r = largest->rect;
        cell_.label("Metal1.text", {(r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2}, net);
    }
    return cell_;
}

}  // namespace tarsize::cells
