// Logic bench
#include "Vtisdq_logic.h"
#include "verilated.h"

#include "meas/error.hpp"
#include "model/harness.hpp"
#include "model/parameters.hpp"
#include "model/slice.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdint>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <limits>
#include <memory>
#include <string>
#include <utility>
#include <vector>

namespace {

using model::lanes;

// register addresses and status fields, as in tisdq_pkg
enum Register : int {
    control = 0x00, status = 0x01, gate = 0x02, dcc_code = 0x03, dly_code = 0x04, window = 0x06,
    duty_phase = 0x07, dsk_code = 0x08, trim_even = 0x10, trim_odd = 0x18, slip_code = 0x20, errors = 0x28,
    words = 0x30, duty_limit = 0x38,
};
enum Step : int { gating = 1, framing = 2, offset = 3, duty = 4, centring = 5, deskew = 6, duty_last = 7 };
const char* step_names[] = {"idle", "gating", "framing", "offset", "duty", "centring", "deskew", "duty_last", "done"};

const long training_cycles = 60000;
const double duty_band_pct = 2.0;
const double skew_limit_ps = 3.0;
const double toggling_needed_ps = 20000.0;
const double cont_margin_limit_ps = 83.3;

void progress(const char* format, ...) {
    va_list args;
    va_start(args, format);
    std::vfprintf(stderr, format, args);
    va_end(args);
    std::fputc('\n', stderr);
}

using model::Harness;

struct Case {
    std::string name;
    std::function<void(model::Parameters&)> setup;
    int expect_step = 0;  // 0: must train, else the step that must fail
    bool gaps = false;
    int duty_limit = 0;     // duty step limit in units of 256 cycles, 0 keeps the reset value
    int expect_reason = 0;  // reason the failure must give, 0 for any
    bool hand_over = false; // after the failure the host writes codes and reads
};

class Bench {
public:
    explicit Bench(model::Parameters nominal) : nominal_(std::move(nominal)) {}

    void run(const Case& test) {
        ++cases_;
        if (test.expect_step) ++cant_calibrate_;
        model::Parameters parameters = nominal_;
        test.setup(parameters);
        progress("case %s", test.name.c_str());
        Harness harness(parameters);
        case_ = test.name;

        // train from reset
        if (test.duty_limit) harness.write(duty_limit, test.duty_limit);
        harness.write(control, 1);
        harness.top().reg_address = status;
        int state = 0;
        while (harness.cycle() < training_cycles) {
            harness.step();
            state = harness.top().reg_read_data;
            if (state & 0x6) break;
        }
        bool trained = state & 0x2;
        bool failed = state & 0x4;
        int failed_step = (state >> 8) & 0xf;
        int reason = (state >> 12) & 0x7;
        progress("  %s after %ld cycles%s%s (reason %d)", trained ? "trained" : failed ? "failed" : "still busy",
                 harness.cycle(), failed ? " in " : "", failed ? step_names[failed_step & 7] : "", reason);

        if (test.expect_step) {
            expect(failed && !trained, "training must fail");
            expect(failed_step == test.expect_step,
                   std::string("the failure must name ") + step_names[test.expect_step] + ", not " +
                       step_names[failed_step & 7]);
            if (test.expect_reason)
                expect(reason == test.expect_reason, "the failure must give reason " + std::to_string(test.expect_reason));
            if (test.hand_over) check_hand_over(harness);
            return;
        }
        expect(trained && !failed, "training must finish");
        if (!trained) return;

        check_codes(harness);
        check_reads(harness, test.gaps);
        check_registers(harness);
        check_decisions(harness);
        expect(harness.slice().overlapping_reads() == 0, "reads must not overlap at the DRAM");
    }

    int failures() const { return failures_; }
    int cases() const { return cases_; }
    int cant_calibrate() const { return cant_calibrate_; }
    double worst_cont_margin() const { return worst_cont_margin_; }

private:
    void expect(bool condition, const std::string& what) {
        if (condition) return;
        ++failures_;
        progress("  MISS %s: %s", case_.c_str(), what.c_str());
    }

    // duty, offsets and the sampling point of every lane
    void check_codes(Harness& harness) {
        const model::Parameters& p = harness.slice().parameters();
        model::Codes codes = harness.codes_now();
        double duty = harness.slice().ck_duty_pct(codes.dcc);
        progress("  dcc %d (CK duty %.2f %%), dly %d, gate fine %d, window %d", codes.dcc, duty, codes.dly,
                 codes.gate_fine, harness.read(window));
        expect(std::fabs(duty - 50) <= duty_band_pct, "CK duty after correction within 50 +- 2 %");

        double worst = 0;
        for (int lane = 0; lane < lanes; ++lane) {
            double even = p.offset_even_mv[lane] - (codes.trim_even[lane] - 32) * p.trim_step_mv;
            double odd = p.offset_odd_mv[lane] - (codes.trim_odd[lane] - 32) * p.trim_step_mv;
            worst = std::max({worst, std::fabs(even), std::fabs(odd)});
        }
        progress("  largest offset after trim %.2f mV", worst);
        expect(worst <= p.trim_step_mv, "every sampler trimmed to within one step");

        // residual skew: the spread of each lane's strobe delay less its injected skew
        double low = 1e9, high = -1e9;
        for (int lane = 0; lane < lanes; ++lane) {
            model::Slice::Margin margin = harness.slice().margin(lane, codes);
            double residual = codes.dsk[lane] * p.dsk_step_ps - p.skew_ps[lane];
            progress("  lane %d: skew %+.1f ps, dsk %d, margin %.2f to %.2f ps", lane, p.skew_ps[lane],
                     codes.dsk[lane], margin.early_ps, margin.late_ps);
            expect(margin.open, "lane " + std::to_string(lane) + " reads every bit at its codes");
            low = std::min(low, residual);
            high = std::max(high, residual);
        }
        progress("  residual skew %.2f ps", high - low);
        expect(high - low <= skew_limit_ps, "residual skew across the lanes at most 3 ps");
    }

    // reads of 1 to 4 bursts, with and without gaps, against the sent bits
    void check_reads(Harness& harness, bool gaps) {
        struct Plan {
            int bursts;
            bool bl32;
            int gap;
        };
        std::vector<Plan> plans = {{1, false, 0}, {1, true, 0}, {2, true, 0}, {3, true, 0}, {4, true, 0},
                                   {2, false, 0}, {3, false, 0}, {4, false, 0}};
        if (gaps) {
            uint32_t state = 12345;
            for (int k = 0; k < 24; ++k) {
                state = state * 1103515245u + 12345u;
                int bursts = 1 + static_cast<int>((state >> 16) % 4);
                bool bl32 = (state >> 20) & 1;
                plans.push_back({bursts, bl32, static_cast<int>((state >> 8) % 40)});
            }
        }

        harness.write(control, 2);
        size_t first_read = harness.slice().reads().size();
        harness.received().clear();
        int seed = 5;
        long expected_words = 0;
        for (const Plan& plan : plans) {
            harness.host_read(plan.bursts, plan.bl32, seed, plan.gap);
            seed = seed % 120 + 7;
            expected_words += plan.bursts * (plan.bl32 ? 2 : 1);
        }
        harness.drain();

        // compare every word with the bits the DRAM sent
        const auto& reads = harness.slice().reads();
        long bit_errors = 0, compared = 0, word_index = 0;
        for (size_t k = first_read; k < reads.size(); ++k) {
            const model::Read& read = reads[k];
            int bits = 2 * read.data_periods();
            for (int word = 0; word < bits / 16; ++word, ++word_index) {
                if (word_index >= static_cast<long>(harness.received().size())) break;
                for (int lane = 0; lane < lanes; ++lane) {
                    auto sent = model::read_bits(read.pattern, read.seed, bits, lane);
                    unsigned got = harness.received()[word_index][lane];
                    for (int j = 0; j < 16; ++j) bit_errors += ((got >> j) & 1) != static_cast<unsigned>(sent[16 * word + j]);
                    compared += 16;
                }
            }
        }
        long checked = harness.read(words);
        long logic_errors = 0;
        for (int lane = 0; lane < lanes; ++lane) logic_errors += harness.read(errors + lane);
        progress("  %zu reads, %zu words received of %ld, %ld bits compared, %ld errors (logic checker %ld errors in %ld words)",
                 plans.size(), harness.received().size(), expected_words, compared, bit_errors, logic_errors, checked);
        expect(static_cast<long>(harness.received().size()) == expected_words, "every read returns its words");
        expect(compared == expected_words * 16 * lanes, "every word compared");
        expect(bit_errors == 0, "no bit errors against the sent bits");
        expect(logic_errors == 0 && checked == expected_words, "the PRBS checker counts no errors over every word");

        // the gate opens in the middle of the static preamble and closes itself by count
        const double T = harness.slice().parameters().period_ps;
        int misplaced = 0, counted = 0, cut = 0;
        for (const model::Opening& opening : harness.slice().openings()) {
            if (opening.read < static_cast<int>(first_read)) continue;
            ++counted;
            if (opening.read < 0 || std::fabs(opening.into_preamble_ps - 2 * T) > T) ++misplaced;
            if (!opening.by_count) ++cut;
        }
        progress("  %d gate openings, %d outside the middle of the static preamble, %d closed by en", counted, misplaced, cut);
        expect(counted == static_cast<int>(plans.size()) && misplaced == 0, "the gate opens within T of the middle of the static preamble");
        expect(cut == 0, "every read closes the gate by count");

        // cont drops between two readings of the gate, clear of both
        double worst = std::numeric_limits<double>::infinity();
        int continuous = 0;
        for (const model::Opening& opening : harness.slice().openings()) {
            if (opening.read < static_cast<int>(first_read) || reads[opening.read].bursts < 2) continue;
            ++continuous;
            worst = std::min(worst, cont_margin(opening, harness.cont_drops()));
        }
        progress("  cont dropped %.1f ps or more from the gate's readings in %d continuous reads", worst, continuous);
        expect(continuous > 0 && worst >= cont_margin_limit_ps, "cont drops at least " +
               std::to_string(static_cast<int>(cont_margin_limit_ps)) + " ps from the gate's readings");
        worst_cont_margin_ = std::min(worst_cont_margin_, worst);
    }

    // Time from the first cont drop after an opening to the nearer of the gate's readings around it.
    static double cont_margin(const model::Opening& opening, const std::vector<double>& drops) {
        const double none = -std::numeric_limits<double>::infinity();
        auto drop = std::upper_bound(drops.begin(), drops.end(), opening.time);
        if (drop == drops.end()) return none;
        auto after = std::upper_bound(opening.readings.begin(), opening.readings.end(), *drop);
        if (after == opening.readings.begin() || after == opening.readings.end()) return none;
        return std::min(*drop - *(after - 1), *after - *drop);
    }

    // readback and override of the codes
    void check_registers(Harness& harness) {
        Vtisdq_logic& top = harness.top();
        expect(harness.read(dcc_code) == top.dcc, "dcc register reads the applied code");
        expect(harness.read(dly_code) == 64 * top.dly_coarse + top.dly_fine, "dly register reads the applied code");
        for (int lane = 0; lane < lanes; ++lane) {
            expect(harness.read(dsk_code + lane) == static_cast<int>((top.dsk >> (6 * lane)) & 63), "dsk register reads back");
            expect(harness.read(trim_even + lane) == static_cast<int>((top.trim_even >> (6 * lane)) & 63), "trim register reads back");
        }
        int phases = harness.read(duty_phase);
        progress("  chop phase codes %d and %d", phases & 0x7f, (phases >> 8) & 0x7f);

        check_slip(harness);

        int dly = harness.read(dly_code);
        harness.write(control, 1 << 10);
        harness.write(dly_code, 100);
        expect(64 * top.dly_coarse + top.dly_fine == 100, "a written dly code is applied");
        harness.write(dly_code, dly);
        harness.write(control, 0);
        expect(64 * top.dly_coarse + top.dly_fine == dly, "the trained dly code is restored");
    }

    // After a failure every loop has stopped and the codes belong to the registers. Writes made
    // while the training read is still in flight wait for its end, and nothing moves them after.
    void check_hand_over(Harness& harness) {
        Vtisdq_logic& top = harness.top();
        const int lane = 2, dcc = 40, dly = 300, dsk = 20;
        auto dsk_now = [&top]() { return static_cast<int>((top.dsk >> (6 * lane)) & 63); };
        auto dly_now = [&top]() { return 64 * top.dly_coarse + top.dly_fine; };

        // write the codes while the training read runs
        size_t decisions = harness.slice().decisions().size();
        bool in_flight = !top.host_ready;
        int dcc_before = top.dcc, dly_before = dly_now(), dsk_before = dsk_now();
        harness.write(dcc_code, dcc);
        harness.write(dly_code, dly);
        harness.write(dsk_code + lane, dsk);
        progress("  codes written %s the training read: dcc %d, dly %d, dsk %d on lane %d", in_flight ? "during" : "after",
                 dcc, dly, dsk, lane);
        expect(in_flight, "the training read is still in flight after the failure");

        // hold the old codes until the read ends
        long waited = 0, moved_early = 0;
        while (!top.host_ready) {
            if (top.dcc != dcc_before || dly_now() != dly_before || dsk_now() != dsk_before) ++moved_early;
            harness.step();
            ++waited;
        }
        harness.step();
        progress("  the read ended %ld cycles later, codes changed %ld times before its end", waited, moved_early);
        expect(moved_early == 0, "codes written during a read wait for its end");

        // apply them and read them back
        bool applied = top.dcc == dcc && dly_now() == dly && dsk_now() == dsk;
        bool read_back = harness.read(dcc_code) == dcc && harness.read(dly_code) == dly && harness.read(dsk_code + lane) == dsk;
        progress("  after the read: dcc %d, dly %d, dsk %d, %s", static_cast<int>(top.dcc), dly_now(), dsk_now(),
                 read_back ? "read back as written" : "read back differs");
        expect(applied, "the written codes are applied after the read");
        expect(read_back, "the written codes read back");

        // host reads, continuous ones included, with the codes watched every cycle
        const std::vector<std::pair<int, bool>> plans = {{4, true}, {1, false}, {4, false}, {3, true}, {4, true}};
        long cycles = 0, moved = 0;
        int seed = 11;
        for (const auto& [bursts, bl32] : plans) {
            harness.host_read(bursts, bl32, seed, 0);
            seed += 13;
            while (!top.host_ready) {
                if (top.dcc != dcc || dly_now() != dly || dsk_now() != dsk) ++moved;
                harness.step();
                ++cycles;
            }
        }
        int status_now = harness.read(status);
        bool held = harness.read(dcc_code) == dcc && top.dcc == dcc;
        progress("  %zu host reads over %ld cycles: codes moved in %ld cycles, dcc reads %d, status 0x%04x",
                 plans.size(), cycles, moved, harness.read(dcc_code), status_now);
        expect(moved == 0 && held, "the written dcc holds over later reads");
        expect((status_now & 0x7) == 0x4, "the status stays failed and idle");
        expect(harness.slice().decisions().size() == decisions, "no duty decision after the failure");
    }

    // a written slip delays one lane's words by that many bits
    void check_slip(Harness& harness) {
        const int lane = 3, slip = 2, bursts = 2;
        harness.write(control, 1 << 13);
        harness.write(slip_code + lane, slip);
        harness.received().clear();
        harness.host_read(bursts, true, 9, 0);
        harness.drain();
        harness.write(slip_code + lane, 0);
        harness.write(control, 0);

        auto sent = model::read_bits(model::Pattern::prbs, 9, 32 * bursts, lane);
        const auto& words = harness.received();
        int wrong = 0, compared = 0;
        for (size_t word = 0; word < words.size(); ++word) {
            for (int j = 0; j < 16; ++j) {
                int source = 16 * static_cast<int>(word) + j - slip;
                if (source < 0) continue;
                wrong += static_cast<int>((words[word][lane] >> j) & 1) != sent[source];
                ++compared;
            }
        }
        progress("  slip of %d bits on lane %d: %d of %d bits where expected", slip, lane, compared - wrong, compared);
        expect(words.size() == 2 * bursts && compared > 0 && wrong == 0, "a written slip shifts the lane's words");
    }

    // duty decisions only in a continuous read, after the filters settle
    void check_decisions(Harness& harness) {
        int early = 0;
        for (const model::Decision& decision : harness.slice().decisions())
            if (decision.toggling_ps < toggling_needed_ps) ++early;
        progress("  %zu detector decisions, %d without 20 ns of running strobe before them",
                 harness.slice().decisions().size(), early);
        expect(!harness.slice().decisions().empty(), "the duty loop makes decisions");
        expect(early == 0, "no duty decision outside a continuous read");
    }

    model::Parameters nominal_;
    std::string case_;
    int failures_ = 0;
    int cases_ = 0;
    int cant_calibrate_ = 0;
    double worst_cont_margin_ = std::numeric_limits<double>::infinity();
};

}  // namespace

int main(int argc, char** argv) {
    int sweep = 0;
    if (argc == 4 && std::string(argv[2]) == "--sweep") sweep = std::atoi(argv[3]);
    if (argc != 2 && sweep <= 0) {
        std::fprintf(stderr, "usage: tisdq-logic-bench PARAMETERS [--sweep ROUND_TRIPS]\n");
        return 2;
    }
    try {
        model::Parameters nominal = model::read_parameters(argv[1]);
        progress("parameters from %s (nominal assumptions, not measured on the transistors)", argv[1]);

        const double controller = nominal.controller_period_ps;
        const double first_round_trip = nominal.round_trip_ps;
        std::vector<Case> cases = {
            {"nominal", [](model::Parameters&) {}, 0, false},
            {"skew_alternating", [](model::Parameters& p) { p.skew_ps = {20, -20, 20, -20, 20, -20, 20, -20}; }, 0, false},
            {"skew_spread", [](model::Parameters& p) { p.skew_ps = {-20, 13, -7, 20, 3, -15, 9, -11}; }, 0, false},
            {"duty_40", [](model::Parameters& p) { p.strobe_duty_pct = 40; }, 0, false},
            {"duty_60", [](model::Parameters& p) { p.strobe_duty_pct = 60; }, 0, false},
        };

        // strobe duty at both ends together with DQ skew at both ends
        const std::vector<std::pair<std::string, std::array<double, lanes>>> skew_patterns = {
            {"skew_plus_20", {20, 20, 20, 20, 20, 20, 20, 20}},
            {"skew_minus_20", {-20, -20, -20, -20, -20, -20, -20, -20}},
            {"skew_alternating_plus_20", {20, -20, 20, -20, 20, -20, 20, -20}},
            {"skew_alternating_minus_20", {-20, 20, -20, 20, -20, 20, -20, 20}},
        };
        for (double duty : {40.0, 60.0}) {
            for (const auto& [name, skews] : skew_patterns) {
                cases.push_back({"duty_" + std::to_string(static_cast<int>(duty)) + "_" + name,
                                 [duty, skews = skews](model::Parameters& p) {
                                     p.strobe_duty_pct = duty;
                                     p.skew_ps = skews;
                                 },
                                 0, false});
            }
        }
        for (int k = 0; k < 8; ++k) {
            double round_trip = first_round_trip + k * controller / 8;
            cases.push_back({"round_trip_" + std::to_string(static_cast<int>(std::lround(round_trip))),
                             [round_trip](model::Parameters& p) { p.round_trip_ps = round_trip; }, 0, false});
        }
        // gate steps of the slow and fast corners (gate note), each over the controller period
        for (double step : {78.3, 48.1}) {
            for (int k = 0; k < 4; ++k) {
                double round_trip = first_round_trip + k * controller / 4 + controller / 16;
                cases.push_back({"gate_step_" + std::to_string(static_cast<int>(std::lround(step * 10))) + "_round_trip_" +
                                     std::to_string(static_cast<int>(std::lround(round_trip))),
                                 [step, round_trip](model::Parameters& p) {
                                     p.gate_step_ps = step;
                                     p.round_trip_ps = round_trip;
                                 },
                                 0, false});
            }
        }

        // A reading of cont falls a third of a cycle before the rising edge that a drop halfway
        // through the burst's data would take, so the drop must come half a cycle earlier.
        cases.push_back({"cont_reading_before_mid_burst", [](model::Parameters& p) { p.round_trip_ps = 6350; }, 0, false});

        // the comparator's 3 sigma offset (strobe note, 8-fin input device), both signs
        for (double offset : {15.9, -15.9})
            cases.push_back({offset > 0 ? "detector_offset_positive" : "detector_offset_negative",
                             [offset](model::Parameters& p) { p.detector_offset_mv = offset; }, 0, false});
        cases.push_back({"gaps", [](model::Parameters&) {}, 0, true});
        cases.push_back({"no_strobe", [](model::Parameters& p) { p.strobe_present = false; }, gating, false});
        cases.push_back({"offset_beyond_trim", [](model::Parameters& p) { p.offset_even_mv[3] = 110; }, offset, false});
        cases.push_back({"duty_code_at_end", [](model::Parameters& p) { p.detector_offset_mv = 400; }, duty, false});

        // A duty step limit of 1024 cycles is shorter than the loop's 128 decisions, so the step
        // times out inside its continuous read.
        cases.push_back({"duty_timeout_then_host_dcc", [](model::Parameters&) {}, duty, false, 4, 1, true});

        // Replace the cases with trainings at evenly spaced round trips over one controller period
        // at each gate step, to find the smallest cont margin over the fine codes.
        if (sweep) {
            cases.clear();
            for (double step : {nominal.gate_step_ps, 78.3, 48.1}) {
                for (int k = 0; k < sweep; ++k) {
                    double round_trip = first_round_trip + k * controller / sweep;
                    cases.push_back({"sweep_gate_step_" + std::to_string(static_cast<int>(std::lround(step * 10))) +
                                         "_round_trip_" + std::to_string(static_cast<int>(std::lround(round_trip))),
                                     [step, round_trip](model::Parameters& p) {
                                         p.gate_step_ps = step;
                                         p.round_trip_ps = round_trip;
                                     },
                                     0, false});
                }
            }
        }

        Bench bench(nominal);
        for (const Case& test : cases) bench.run(test);

        std::printf("failures = %d\n", bench.failures());
        std::printf("cases = %d\n", bench.cases());
        std::printf("cant_calibrate_cases = %d\n", bench.cant_calibrate());
        if (std::isfinite(bench.worst_cont_margin())) std::printf("cont_margin_ps = %.1f\n", bench.worst_cont_margin());
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "tisdq-logic-bench: %s\n", error.what());
        return 2;
    }
}
