// Code arithmetic tests
#include "check.hpp"

#include "meas/codes.hpp"
#include "meas/error.hpp"

#include <cmath>

TEST(gate_code_on_a_straight_table) {
    // 60 ps a code from 100 ps: a target of 3,400 ps on a 1,333 ps grid puts en at
    // 2,666 ps and needs 734 ps, code 11 (760 ps)
    std::vector<std::pair<long, double>> delays = {{0, 100e-12}, {31, 1960e-12}};
    auto result = meas::gate_code(delays, 32, 3400e-12, 1333e-12);
    EXPECT_NEAR(result.enable_s, 2666e-12, 1e-15);
    EXPECT(result.code == 11);
    EXPECT_NEAR(result.residual_s, 26e-12, 0.01e-12);

    // A target just past a grid point takes code 0 from that point
    result = meas::gate_code(delays, 32, 4100e-12, 1333e-12);
    EXPECT_NEAR(result.enable_s, 3999e-12, 1e-15);
    EXPECT(result.code == 0);

    // A bent table moves the code
    delays = {{0, 100e-12}, {16, 1200e-12}, {31, 1960e-12}};
    result = meas::gate_code(delays, 32, 3400e-12, 1333e-12);
    EXPECT(result.code == 9);
}

TEST(gate_code_refuses_bad_tables) {
    EXPECT_ERROR(meas::gate_code({{0, 100e-12}, {31, 1200e-12}}, 32, 4100e-12, 1333e-12));
    EXPECT_ERROR(meas::gate_code({{0, 1960e-12}, {31, 100e-12}}, 32, 4100e-12, 1333e-12));
    EXPECT_ERROR(meas::gate_code({{0, 100e-12}}, 32, 4100e-12, 1333e-12));
    EXPECT_ERROR(meas::gate_code({{0, 100e-12}, {30, 1960e-12}}, 32, 4100e-12, 1333e-12));
}

TEST(centre_code_either_way) {
    // Clock 20 ps before a centre at 0.25 ps a code: 80 codes up; 20 ps after: 80 down
    const double ui = 83.333e-12;
    EXPECT(meas::centre_code(1000e-12, 1020e-12, ui, 0.25e-12, 256, 512, 0) == 336);
    EXPECT(meas::centre_code(1020e-12, 1000e-12, ui, 0.25e-12, 256, 512, 0) == 176);

    // A centre several UIs away is the same grid
    EXPECT(meas::centre_code(1000e-12, 1020e-12 + 5 * ui, ui, 0.25e-12, 256, 512, 0) == 336);
    EXPECT(meas::centre_code(1000e-12, 1020e-12, ui, 0.25e-12, 256, 512, -10e-12) == 296);
}

TEST(centre_code_refuses_what_it_cannot_reach) {
    const double ui = 83.333e-12;
    EXPECT_ERROR(meas::centre_code(1000e-12, 1040e-12, ui, 0.1e-12, 256, 512, 0));
    EXPECT_ERROR(meas::centre_code(1000e-12, 1020e-12, ui, -0.25e-12, 256, 512, 0));
    EXPECT_ERROR(meas::centre_code(1000e-12, 1020e-12, 0, 0.25e-12, 256, 512, 0));
}
