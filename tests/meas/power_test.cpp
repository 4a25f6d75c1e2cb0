// Power tests
#include "check.hpp"

#include "meas/error.hpp"
#include "meas/power.hpp"

#include <cmath>

TEST(power_of_a_known_current) {
    // The source delivers 2 mA, which ngspice reports as -2 mA
    auto current = check::sample("i(vdd)", 2e-9, 1e-12, [](double) { return -2e-3; });
    auto power = meas::measure_power(current, 0.7, meas::Window{});
    EXPECT_NEAR(power.power_w, 1.4e-3, 1e-9);
    EXPECT_NEAR(power.energy_j, 1.4e-3 * 2e-9, 1e-18);
}

TEST(power_integrates_a_pulse_inside_the_window) {
    // 10 mA for 100 ps on a 1 mA floor, seen through a 1 ns window
    auto current = check::sample("i(vdd)", 3e-9, 1e-12, [](double t) {
        return (t >= 1.2e-9 && t < 1.3e-9) ? -10e-3 : -1e-3;
    });
    auto power = meas::measure_power(current, 0.7, meas::Window{1e-9, 2e-9});
    double charge = 1e-3 * 1e-9 + 9e-3 * 100e-12;
    EXPECT_NEAR(power.power_w, 0.7 * charge / 1e-9, 0.7 * 9e-3 * 1e-12 / 1e-9);
    EXPECT_NEAR(power.span_s, 1e-9, 1e-18);
}

TEST(power_of_a_charging_source_is_negative) {
    auto current = check::sample("i(vdd)", 1e-9, 1e-12, [](double) { return 1e-3; });
    EXPECT_NEAR(meas::measure_power(current, 0.7, meas::Window{}).power_w, -0.7e-3, 1e-9);
}
