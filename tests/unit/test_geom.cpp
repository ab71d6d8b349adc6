#include <catch2/catch_test_macros.hpp>
#include <catch2/generators/catch_generators.hpp>

#include "geom/geom.hpp"

using namespace tarsize::geom;

TEST_CASE("snap rounds to the nearest grid point", "[snap]") {
    CHECK(snap(1001, 5) == 1000);
    CHECK(snap(1004, 5) == 1005);
    CHECK(snap(-1001, 5) == -1000);
    CHECK(snap(-1004, 5) == -1005);

    // half way rounds up on both sides of zero
    CHECK(snap(1002, 4) == 1004);
    CHECK(snap(-1002, 4) == -1000);

    CHECK(snap(1000, 5) == 1000);
    CHECK(snap(0, 5) == 0);
}

TEST_CASE("a grid that is not positive is refused", "[snap]") {
    CHECK_THROWS_AS(snap(1000, 0), GridError);
    CHECK_THROWS_AS(snap(1000, -5), GridError);
    CHECK_THROWS_AS(Cell("zero", 0), GridError);
    CHECK_THROWS_AS(Cell("negative", -5), GridError);
}

TEST_CASE("Cell::add snaps every edge", "[snap]") {
    Cell cell("snapped", 5);
    const Shape &shape = cell.add("Metal1.drawing", {1001, -1004, 2004, -1001}, "A");
    CHECK(shape.rect == Rect{1000, -1005, 2005, -1000});
    CHECK(shape.layer == "Metal1.drawing");
    CHECK(shape.net == "A");

    REQUIRE(cell.shapes().size() == 1);
    CHECK(cell.shapes().front().rect == Rect{1000, -1005, 2005, -1000});
}

TEST_CASE("a rectangle that snaps to nothing is refused", "[snap]") {
    Cell cell("thin", 5);
    CHECK_THROWS_AS(cell.add("Metal1.drawing", {1001, 0, 1002, 500}), std::invalid_argument);
    CHECK(cell.shapes().empty());
}

TEST_CASE("each orientation maps (1,2) as documented", "[orient]") {
    struct Expected {
        Orient orient;
        Point image;
    };
    auto expected = GENERATE(Expected{Orient::R0, {1, 2}}, Expected{Orient::R90, {-2, 1}},
                             Expected{Orient::R180, {-1, -2}}, Expected{Orient::R270, {2, -1}},
                             Expected{Orient::MX, {1, -2}}, Expected{Orient::MY, {-1, 2}},
                             Expected{Orient::MXR90, {2, 1}}, Expected{Orient::MYR90, {-2, -1}});
    CAPTURE(orient_name(expected.orient));

    Point image = transform(expected.orient, Point{1, 2});
    CHECK(image.x == expected.image.x);
    CHECK(image.y == expected.image.y);
}

TEST_CASE("the list of orientations holds all eight once", "[orient]") {
    const auto &orients = all_orients();
    CHECK(orients.size() == 8);
    for (Orient a : orients)
        for (Orient b : orients)
            if (a != b) CHECK_FALSE(transform(a, Point{1, 2}) == transform(b, Point{1, 2}));
}

TEST_CASE("orientation names round-trip", "[orient]") {
    for (Orient orient : all_orients()) {
        CAPTURE(orient_name(orient));
        CHECK(orient_from_name(orient_name(orient)) == orient);
    }
    CHECK(orient_name(Orient::MXR90) == "MXR90");
    CHECK_THROWS_AS(orient_from_name("R45"), std::invalid_argument);
    CHECK_THROWS_AS(orient_from_name("r90"), std::invalid_argument);
}

TEST_CASE("a rectangle transforms to a normalized rectangle", "[orient]") {
    Rect rect{10, 20, 30, 60};
    CHECK(transform(Orient::R90, rect) == Rect{-60, 10, -20, 30});
    CHECK(transform(Orient::MY, rect) == Rect{-30, 20, -10, 60});
    CHECK_FALSE(transform(Orient::MYR90, rect).empty());
}
