// Replay stimulus tests
#include "check.hpp"

#include "meas/error.hpp"
#include "meas/replay.hpp"
#include "meas/stimulus.hpp"

#include <cmath>

namespace {

const double ui = 83.333e-12;

// deck fragment with a data source written by bits_pwl and a hand-written enable
std::string deck(const meas::Bits& bits, double delay) {
    meas::SourceNames names;
    names.name = "vsv";
    names.plus = "dv0";
    meas::Levels levels;
    levels.high = "{vdd}";
    return "* replay test\n" + meas::source_text(names, meas::bits_pwl(bits, ui, 20e-12, delay), levels) +
           "voed oedq 0 PWL(0 0 0.99n 0 1.01n {vdd} 3n {vdd} 3.02n {vdd/2})\n";
}

}  // namespace

TEST(replay_reads_the_bits_back) {
    meas::Bits sent = {0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0};
    double delay = 1e-9;
    auto points = meas::read_pwl(deck(sent, delay), "VSV", 0.7, "test");
    EXPECT(points.front().time == 0);
    EXPECT_NEAR(points[1].value, 0.0, 1e-12);

    // two idle UIs either side of the data
    auto bits = meas::pwl_bits(points, delay - 2 * ui, ui, static_cast<long>(sent.size()) + 4, 0.35, 1e-12);
    EXPECT(meas::bits_text(bits) == "00" + meas::bits_text(sent) + "00");
}

TEST(replay_reads_supply_expressions) {
    auto points = meas::read_pwl(deck({1, 0}, 1e-9), "voed", 0.7, "test");
    EXPECT(points.size() == 5);
    EXPECT_NEAR(points[2].value, 0.7, 1e-12);
    EXPECT_NEAR(points[4].value, 0.35, 1e-12);
    EXPECT_NEAR(points[4].time, 3.02e-9, 1e-21);
}

TEST(replay_refuses_edges_off_the_grid) {
    auto points = meas::read_pwl(deck({0, 1, 0}, 1e-9), "vsv", 0.7, "test");
    EXPECT_ERROR(meas::pwl_bits(points, 1e-9 + 5e-12, ui, 4, 0.35, 1e-12));
    EXPECT_ERROR(meas::pwl_bits(points, 1e-9 + 2 * ui, ui, 4, 0.35, 1e-12));
    EXPECT_ERROR(meas::read_pwl(deck({0, 1}, 1e-9), "vsx", 0.7, "test"));
    EXPECT_ERROR(meas::read_pwl("vsv dv0 0 0.7\n", "vsv", 0.7, "test"));
}

TEST(replay_agreement_is_a_share_of_the_transistor_figure) {
    EXPECT_NEAR(meas::agreement_pct(460, 500), 8, 1e-12);
    EXPECT_NEAR(meas::agreement_pct(0.69, 0.6), 15, 1e-9);
    EXPECT_NEAR(meas::agreement_pct(0.6, 0.6), 0, 1e-12);
    EXPECT_ERROR(meas::agreement_pct(1, 0));
    EXPECT_ERROR(meas::agreement_pct(NAN, 1));
}
