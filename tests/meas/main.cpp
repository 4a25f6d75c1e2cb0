// Known-answer test runner
#include "check.hpp"

#include "meas/error.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sys/wait.h>

namespace check {

namespace {

std::string bin, cases, scratch;
int failures_in_case = 0;

}  // namespace

std::vector<Case>& registry() {
    static std::vector<Case> cases_list;
    return cases_list;
}

void fail(const std::string& message, const char* file, int line) {
    std::printf("    %s:%d: %s\n", file, line, message.c_str());
    std::fflush(stdout);
    ++failures_in_case;
}

const std::string& bin_dir() { return bin; }
const std::string& case_dir() { return cases; }
const std::string& scratch_dir() { return scratch; }

int run(const std::string& command, std::string* out) {
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) return -1;
    std::string text;
    char buffer[4096];
    size_t count;
    while ((count = std::fread(buffer, 1, sizeof buffer, pipe)) > 0) text.append(buffer, count);
    int status = pclose(pipe);
    if (out) *out = text;
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

std::string show(double value) {
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

meas::Waveform sample(const std::string& name, double stop, double step, const std::function<double(double)>& f) {
    meas::Waveform wave;
    wave.name = name;
    long count = static_cast<long>(std::llround(stop / step));
    for (long k = 0; k <= count; ++k) {
        double t = k * step;
        wave.time.push_back(t);
        wave.value.push_back(f(t));
    }
    return wave;
}

void write_table(const std::string& path, const std::vector<meas::Waveform>& columns) {
    std::ofstream file(path);
    file << " time";
    for (const auto& column : columns) file << "  " << column.name;
    file << "\n";
    for (size_t k = 0; k < columns.front().time.size(); ++k) {
        char cell[32];
        std::snprintf(cell, sizeof cell, " %.8e", columns.front().time[k]);
        file << cell;
        for (const auto& column : columns) {
            std::snprintf(cell, sizeof cell, " %.8e", column.value[k]);
            file << cell;
        }
        file << "\n";
    }
}

double ramp_wave(double t, const std::vector<double>& edges, double rise, double low, double high, int first) {
    int state = first;
    double level = state ? high : low;
    for (double edge : edges) {
        double begin = edge - rise / 2;
        if (t < begin) break;
        int next = 1 - state;
        double target = next ? high : low;
        if (t < edge + rise / 2) return level + (target - level) * (t - begin) / rise;
        state = next;
        level = target;
    }
    return level;
}

}  // namespace check

namespace {

std::string absolute(const char* path) {
    char* resolved = realpath(path, nullptr);
    if (!resolved) return path;
    std::string out = resolved;
    std::free(resolved);
    return out;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::fprintf(stderr, "usage: meas-tests BIN_DIR CASE_DIR SCRATCH_DIR\n");
        return 2;
    }
    // Resolve the folders, because some cases change directory
    check::run("mkdir -p '" + std::string(argv[3]) + "'");
    check::bin = absolute(argv[1]);
    check::cases = absolute(argv[2]);
    check::scratch = absolute(argv[3]);

    // Run every case in name order
    auto cases = check::registry();
    std::sort(cases.begin(), cases.end(), [](const check::Case& x, const check::Case& y) { return x.name < y.name; });
    int passed = 0, failed = 0;
    for (const auto& test : cases) {
        check::failures_in_case = 0;
        try {
            test.body();
        } catch (const std::exception& error) {
            check::fail(std::string("unexpected exception: ") + error.what(), "", 0);
        }
        bool ok = check::failures_in_case == 0;
        std::printf("%-40s %s\n", test.name.c_str(), ok ? "ok" : "FAILED");
        std::fflush(stdout);
        (ok ? passed : failed) += 1;
    }

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
