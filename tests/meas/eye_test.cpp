// Eye tests
#include "check.hpp"

#include "meas/error.hpp"
#include "meas/eye.hpp"
#include "meas/prbs.hpp"

#include <cmath>

namespace {

const double ui = 83.333e-12;
const double step = 0.5e-12;

// NRZ of PRBS7 bits from +low to +high with ramps centred on the UI
// boundaries. Every third edge comes early and every third late by jitter.
meas::Waveform nrz(double low, double high, double jitter, double rise, long count = 200) {
    meas::Prbs7 generator(0x35);
    auto bits = generator.take(count);
    std::vector<double> edges;
    int first = bits[0];
    for (long k = 1; k < count; ++k) {
        if (bits[k] == bits[k - 1]) continue;
        double shift = (k % 3 == 0) ? -jitter : (k % 3 == 1) ? jitter : 0;
        edges.push_back(k * ui + shift);
    }
    double stop = count * ui;
    return check::sample("diff", stop, step,
                         [&](double t) { return check::ramp_wave(t, edges, rise, low, high, first); });
}

}  // namespace

TEST(eye_of_clean_nrz) {
    auto diff = nrz(-0.1, 0.1, 0, 10e-12);
    meas::EyeOptions options;
    options.ui = ui;
    auto eye = meas::measure_eye(diff, options);
    EXPECT_NEAR(eye.height_v, 0.200, 0.0005);
    EXPECT_NEAR(eye.width_ui, 1.0, 0.01);
    EXPECT_NEAR(eye.phase_ui, 0.5, 0.02);
    EXPECT(eye.uis == 199);
}

TEST(eye_width_loses_the_jitter) {
    // Edges 5 ps early or late close the eye by 10 ps
    auto diff = nrz(-0.1, 0.1, 5e-12, 10e-12);
    meas::EyeOptions options;
    options.ui = ui;
    auto eye = meas::measure_eye(diff, options);
    EXPECT_NEAR(eye.height_v, 0.200, 0.0005);
    EXPECT_NEAR(eye.width_ui, (ui - 10e-12) / ui, 0.01);
    EXPECT_NEAR(eye.phase_ui, 0.5, 0.02);
}

TEST(eye_of_unequal_levels) {
    auto diff = nrz(-0.06, 0.1, 0, 10e-12);
    meas::EyeOptions options;
    options.ui = ui;
    auto eye = meas::measure_eye(diff, options);
    EXPECT_NEAR(eye.height_v, 0.160, 0.0005);

    // Rising and falling ramps still cross each other on the UI boundary
    EXPECT_NEAR(eye.width_ui, 1.0, 0.01);
}

TEST(eye_phase_follows_the_grid_origin) {
    auto diff = nrz(-0.1, 0.1, 3e-12, 20e-12);
    meas::EyeOptions options;
    options.ui = ui;
    options.window.from = 0.25 * ui;
    auto eye = meas::measure_eye(diff, options);
    EXPECT_NEAR(eye.phase_ui, 0.25, 0.02);
    EXPECT_NEAR(eye.height_v, 0.200, 0.0005);
    EXPECT_NEAR(eye.width_ui, (ui - 6e-12) / ui, 0.01);
}

TEST(eye_closes_with_slow_edges) {
    // Filter the NRZ with a time constant of 0.6 UI so that no bit settles
    auto diff = nrz(-0.1, 0.1, 0, 10e-12);
    const double tau = 0.6 * ui;
    double state = diff.value[0];
    for (size_t k = 1; k < diff.value.size(); ++k) {
        double dt = diff.time[k] - diff.time[k - 1];
        state += (diff.value[k] - state) * (1 - std::exp(-dt / tau));
        diff.value[k] = state;
    }
    meas::EyeOptions options;
    options.ui = ui;
    auto eye = meas::measure_eye(diff, options);
    EXPECT(eye.height_v < 0.150);
    EXPECT(eye.height_v > 0);

    // Held decisions one UI away see the neighbours and must read closed
    EXPECT(eye.opening.front() < 0);
    EXPECT(eye.opening.back() < 0);
}

TEST(eye_refuses_a_signal_of_one_sign) {
    auto flat = check::sample("diff", 20 * ui, step, [](double t) { return 0.05 + 0.01 * std::sin(t / ui); });
    meas::EyeOptions options;
    options.ui = ui;
    EXPECT_ERROR(meas::measure_eye(flat, options));
}
