// Known-answer test harness
#pragma once

#include "meas/waveform.hpp"

#include <functional>
#include <string>
#include <vector>

namespace check {

struct Case {
    std::string name;
    std::function<void()> body;
};

std::vector<Case>& registry();

struct Register {
    Register(const std::string& name, std::function<void()> body) { registry().push_back({name, body}); }
};

// Record a failed expectation against the running case.
void fail(const std::string& message, const char* file, int line);

// Paths handed to the runner: the tool binaries, the case files and a scratch folder.
const std::string& bin_dir();
const std::string& case_dir();
const std::string& scratch_dir();

// Run a command through the shell and return its exit code, with stdout kept.
int run(const std::string& command, std::string* out = nullptr);

// Print a value with enough digits for picoseconds and femtojoules.
std::string show(double value);

// Sample a function on a uniform grid.
meas::Waveform sample(const std::string& name, double stop, double step, const std::function<double(double)>& f);

// Write waveforms on one time base as a wrdata table.
void write_table(const std::string& path, const std::vector<meas::Waveform>& columns);

// Piecewise-linear two-level wave with ramps centred on the edge times.
double ramp_wave(double t, const std::vector<double>& edges, double rise, double low, double high, int first);

}  // namespace check

#define TEST(name)                                                  \
    static void name();                                             \
    static check::Register register_##name(#name, name);            \
    static void name()

#define EXPECT(condition)                                                          \
    do {                                                                           \
        if (!(condition)) check::fail("expected " #condition, __FILE__, __LINE__); \
    } while (0)

#define EXPECT_NEAR(actual, expected, tolerance)                                                      \
    do {                                                                                              \
        double actual_value = (actual), expected_value = (expected);                                  \
        if (!(std::fabs(actual_value - expected_value) <= (tolerance)))                               \
            check::fail(std::string(#actual " = ") + check::show(actual_value) + ", expected " +      \
                            check::show(expected_value) + " within " + check::show(tolerance),        \
                        __FILE__, __LINE__);                                                          \
    } while (0)

#define EXPECT_ERROR(statement)                                                    \
    do {                                                                           \
        bool thrown = false;                                                       \
        try {                                                                      \
            statement;                                                             \
        } catch (const meas::Error&) {                                             \
            thrown = true;                                                         \
        }                                                                          \
        if (!thrown) check::fail("expected an error from " #statement, __FILE__, __LINE__); \
    } while (0)
