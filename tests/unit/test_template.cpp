// Deck template tests

#include "kit/error.hpp"
#include "spice/template.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <map>
#include <string>
#include <vector>

using namespace jetrim;

TEST(Template, GoodFillReplacesEveryPlaceholder) {
    std::string text = "* @title@\nvvpwr vpwr 0 @vpwr@\nvvpb vpb 0 @vpwr@\n";
    std::string filled = fill_template(text, {{"title", "inverter"}, {"vpwr", "1.2"}}, "good.sp");
    EXPECT_EQ(filled, "* inverter\nvvpwr vpwr 0 1.2\nvvpb vpb 0 1.2\n");
}

TEST(Template, ValueWithoutPlaceholderFails) {
    std::string text = "vvpwr vpwr 0 @vpwr@\n";
    expect_error([&] { fill_template(text, {{"vpwr", "1.2"}, {"vddd", "1.2"}}, "unknown.sp"); },
                 {"unknown.sp", "@vddd@"});
}

TEST(Template, PlaceholderWithoutValueFails) {
    std::string text = "vvpwr vpwr 0 @vpwr@\nvvgnd vgnd 0 @vgnd@\n";
    expect_error([&] { fill_template(text, {{"vpwr", "1.2"}}, "unfilled.sp"); },
                 {"unfilled.sp", "@vgnd@", "line 2"});
}

TEST(Template, NgspiceVectorSyntaxIsLeftAlone) {
    std::string text = "alter @vin[pwl] = [ 0 0 @lead@ 0 @lead@ @vpwr@ ]\nlet current = @vvpwr[i]\n";
    std::string filled = fill_template(text, {{"lead", "1n"}, {"vpwr", "1.8"}}, "ngspice.sp");
    EXPECT_EQ(filled, "alter @vin[pwl] = [ 0 0 1n 0 1n 1.8 ]\nlet current = @vvpwr[i]\n");
}

TEST(Template, NgspiceVectorSyntaxTakesNoValue) {
    // A value named like the vector must still fail, as no placeholder takes it
    std::string text = "alter @vin[pwl] = [ 0 0 1n @vpwr@ ]\n";
    expect_error([&] { fill_template(text, {{"vpwr", "1.8"}, {"vin", "0"}}, "vector.sp"); }, {"vector.sp", "@vin@"});
}

TEST(Template, MissingDeckFails) {
    expect_error([] { render_deck("nodeck.sp", {}); }, {"nodeck.sp"});
}
