// Well bias in every deck

#include "characterize/context.hpp"
#include "kit/corner.hpp"
#include "kit/kit.hpp"
#include "spice/template.hpp"

#include <filesystem>
#include <fstream>
#include <gtest/gtest.h>
#include <regex>
#include <set>
#include <sstream>

namespace fs = std::filesystem;
using namespace jetrim;

TEST(Templates, EveryDeckTakesTheWellBias) {
    CornerRequest request;
    request.name = "tt_025C_1v20_vpb1v50";
    Corner corner = resolve_corner(request, read_corner_table("signoff/jetrim.limits.toml"), {});
    CellSetup setup;
    setup.corner = corner;
    setup.header = "header.spice";
    setup.netlist = "cell.spice";

    int decks = 0;
    for (const auto& entry : fs::directory_iterator("decks")) {
        if (entry.path().extension() != ".sp")
            continue;
        std::ifstream input(entry.path());
        std::stringstream text;
        text << input.rdbuf();

        // Fill the rails from the corner and every other placeholder with a marker
        auto values = common_values(setup, "well bias test");
        static const std::regex placeholder(R"(@([a-z_][a-z0-9_]*)@)");
        std::string body = text.str();
        for (auto it = std::sregex_iterator(body.begin(), body.end(), placeholder); it != std::sregex_iterator(); ++it)
            values.emplace((*it)[1].str(), "0");
        std::string deck = fill_template(body, values, entry.path().filename().string());

        std::cout << entry.path().filename().string() << ": ";
        EXPECT_NE(deck.find("vvpb vpb 0 1.5\n"), std::string::npos) << entry.path();
        EXPECT_NE(deck.find("vvpwr vpwr 0 1.2\n"), std::string::npos) << entry.path();
        EXPECT_NE(deck.find("vvnb vnb 0 0\n"), std::string::npos) << entry.path();
        EXPECT_NE(deck.find("vvgnd vgnd 0 0\n"), std::string::npos) << entry.path();
        std::cout << "VPB at 1.5 V\n";
        ++decks;
    }
    EXPECT_GE(decks, 4);
}
