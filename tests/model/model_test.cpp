// Slice model tests
#include "meas/error.hpp"
#include "model/link.hpp"
#include "model/parameters.hpp"
#include "model/slice.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

namespace {

int failures = 0;

void expect(bool condition, const std::string& what) {
    if (!condition) {
        std::printf("    FAIL %s\n", what.c_str());
        ++failures;
    }
}

bool refuses(const std::string& path) {
    try {
        model::read_parameters(path);
    } catch (const meas::Error&) {
        return true;
    }
    return false;
}

const std::string cases = "tests/cases/model/";

// a wave sampled every picosecond from a function of time in ps, in seconds
meas::Waveform wave_of(double stop_ps, const std::function<double(double)>& f) {
    meas::Waveform wave;
    for (double t = 0; t <= stop_ps; t += 1) {
        wave.time.push_back(t * 1e-12);
        wave.value.push_back(f(t));
    }
    return wave;
}

double first_order(double t, double delay, double tau) { return t < delay ? 0.0 : 1 - std::exp(-(t - delay) / tau); }
double bump(double t, double centre, double width) { return std::exp(-(t - centre) * (t - centre) / (2 * width * width)); }

// channel run with the bench's edge times: 400 mV swing 100 ps after launch with a 20 ps pole,
// +30 mV from the rising neighbour and -30 mV from the falling one, 120 ps after launch
model::ChannelEvents bench_events() { return {200, 2200, 4200, 5366.67, 1166.67}; }
meas::Waveform victim_wave() {
    return wave_of(6600, [](double t) {
        return 0.4 * (first_order(t - 200, 100, 20) - first_order(t - 2200, 100, 20)) + 0.03 * bump(t - 4200, 120, 10) -
               0.03 * bump(t - 5366.67, 120, 10);
    });
}

// a slice with no offsets, no jitter and a plain strobe path
model::Parameters quiet() {
    model::Parameters p = model::nominal();
    p.offset_even_mv.fill(0);
    p.offset_odd_mv.fill(0);
    p.dq_jitter_ps = 0;
    p.path_duty_pct = 0;
    p.channel_duty_gain = 1;
    p.strobe_delay_ps = 260;
    return p;
}

// Run one read with the gate opened in the middle of the static preamble, and cont dropped at
// drop_ps when given.
struct Run {
    model::Slice slice;
    std::vector<model::DemuxEvent> events;
    explicit Run(const model::Parameters& p, int bursts, bool bl32, model::Pattern pattern, double until_ns,
                 double drop_ps = -1)
        : slice(p) {
        model::Codes codes;
        codes.dsk.fill(32);
        codes.trim_even.fill(32);
        codes.trim_odd.fill(32);
        codes.gate_bl32 = bl32;
        codes.gate_cont = bursts > 1;
        slice.set_codes(codes);
        slice.command(0, bursts, bl32, pattern, 1);
        double open = p.round_trip_ps + 2 * p.period_ps - p.gate_delay_ps;
        slice.advance(open);
        slice.set_en(open, true);
        for (double t = open; t < until_ns * 1000; t += 100) {
            if (drop_ps > t && drop_ps <= t + 100) {
                slice.advance(drop_ps);
                codes.gate_cont = false;
                slice.set_codes(codes);
            }
            slice.advance(t + 100);
            model::DemuxEvent event;
            while (slice.next_event(t + 100, event)) events.push_back(event);
        }
    }
};

// One BL16 read of seed 9 through a plain link: lane 3's even sampling edges, its sampler input at
// them, and lane 3's nibbles.
struct LinkRun {
    std::vector<double> edges, inputs;
    std::vector<int> nibbles;
    explicit LinkRun(const model::Parameters& p) {
        model::Channel channel;
        channel.high_v = 0.4;
        channel.pad_delay_ps = 60;
        for (int k = 0; k < 400; ++k) {
            double step = first_order(k, 50, 20);
            channel.own_rise.value.push_back(0.4 * step);
            channel.own_fall.value.push_back(-0.4 * step);
            channel.neighbour_rise.value.push_back(0.02 * bump(k, 120, 10));
            channel.neighbour_fall.value.push_back(-0.02 * bump(k, 120, 10));
        }
        model::Receiver receiver;
        receiver.input_mv = {-1000, 1000};
        receiver.output_mv = {-2000, 2000};
        receiver.step.value = {0, 1, 1, 1};

        model::Slice slice(p);
        slice.attach_link(channel, receiver, 0.2);
        model::Codes codes;
        codes.dsk.fill(32);
        codes.trim_even.fill(32);
        codes.trim_odd.fill(32);
        slice.set_codes(codes);
        slice.record(true);
        slice.command(0, 1, false, model::Pattern::prbs, 9);
        double open = p.round_trip_ps + 2 * p.period_ps - p.gate_delay_ps;
        slice.advance(open);
        slice.set_en(open, true);
        double end = p.round_trip_ps + 24 * p.period_ps;
        slice.advance(end);
        model::DemuxEvent event;
        while (slice.next_event(end, event))
            if (event.lane == 3 && event.wclk) nibbles.push_back(event.nibble);
        edges = slice.sampling_edges(3, 0);
        for (double t : edges) inputs.push_back(slice.input_mv(3, t));
    }
};

// time of falling edge e of a read's strobe, counted from the first toggle, at 50 % duty
double falling_edge(const model::Parameters& p, int e) {
    return p.round_trip_ps + (4 + e - 0.5) * p.period_ps;
}

const std::vector<std::pair<std::string, std::function<void()>>> tests = {
    {"parameters_read_a_file", [] {
         model::Parameters p = model::read_parameters(cases + "good.par");
         expect(p.round_trip_ps == 6000, "round_trip_ps = 6000");
         expect(std::fabs(p.gate_step_ps - 48.1) < 1e-12, "gate_step_ps = 48.1 after a comment");
         expect(p.skew_ps[0] == 1 && p.skew_ps[7] == -8, "skew list in lane order");
         expect(!p.strobe_present, "strobe_present = 0");
         expect(p.dly_step_ps == model::nominal().dly_step_ps, "keys not given stay nominal");
     }},
    {"parameters_refuse_bad_input", [] {
         expect(refuses(cases + "unknown.par"), "an unknown key");
         expect(refuses(cases + "garbled.par"), "a garbled number");
         expect(refuses(cases + "short-list.par"), "a list of seven");
         expect(refuses(cases + "no-equals.par"), "a line without =");
         expect(refuses(cases + "missing.par"), "a missing file");
     }},
    {"offsets_repeat_for_a_seed", [] {
         model::Parameters a = model::nominal(), b = model::nominal();
         expect(a.offset_even_mv == b.offset_even_mv, "same seed, same offsets");
         b.offset_seed = 2;
         model::draw_offsets(b);
         expect(a.offset_even_mv != b.offset_even_mv, "another seed, other offsets");
         expect(a.offset_even_mv[0] != a.offset_even_mv[1], "lanes differ");
     }},
    {"read_bits_patterns", [] {
         auto gating = model::read_bits(model::Pattern::gating, 1, 16, 0);
         std::string text;
         for (int bit : gating) text += static_cast<char>('0' + bit);
         expect(text == "1100110011110000", "gating word 0x0F33, bit 0 first: " + text);
         auto mark = model::read_bits(model::Pattern::mark, 1, 32, 3);
         expect(mark[0] == 0 && mark[15] == 0 && mark[16] == 0 && mark[20] == 1 && mark[31] == 1, "mark word 0xCCF0 second");
         auto first = model::read_bits(model::Pattern::prbs, 0x7f, 16, 0);
         expect(first[6] == 1 && first[0] == 0, "PRBS7 from 0x7f starts 0000001");
     }},
    {"read_bits_seed_a_lane", [] {
         auto text = [](const std::vector<int>& bits) {
             std::string out;
             for (int bit : bits) out += static_cast<char>('0' + bit);
             return out;
         };
         expect(text(model::read_bits(model::Pattern::prbs, 0x37, 24, 0)) == "101100011010010111011100",
                "lane 0 of seed 0x37 from seed 55");
         expect(text(model::read_bits(model::Pattern::prbs, 0x37, 24, 5)) == "001100001010001111001000",
                "lane 5 of seed 0x37 from seed 8");
         expect(text(model::read_bits(model::Pattern::prbs, 0, 24, 7)) == "001000001100001010001111",
                "lane 7 of seed 0 from seed 112");
         expect(text(model::read_bits(model::Pattern::prbs, 0x68, 24, -1)) == "011011010110111101100011",
                "outer line beside lane 0 of seed 0x68 from seed 18");
         expect(text(model::read_bits(model::Pattern::prbs, 0x68, 24, 8)) == "100010110011101010011111",
                "outer line beside lane 7 of seed 0x68 from seed 60");
         for (int a = -1; a <= 8; ++a)
             for (int b = a + 1; b <= 8; ++b)
                 expect(model::read_bits(model::Pattern::prbs, 5, 127, a) != model::read_bits(model::Pattern::prbs, 5, 127, b),
                        "lines " + std::to_string(a) + " and " + std::to_string(b) + " differ");
     }},
    {"random_draws_repeat_for_a_seed", [] {
         expect(model::gaussian(11, 1, 7) == model::gaussian(11, 1, 7), "same seed, stream and index, same draw");
         expect(model::gaussian(11, 1, 7) != model::gaussian(12, 1, 7), "another seed, another draw");
         expect(model::gaussian(11, 1, 7) != model::gaussian(11, 2, 7), "another stream, another draw");
         double sum = 0, squares = 0;
         const int count = 40000;
         for (int k = 0; k < count; ++k) {
             double x = model::gaussian(11, 16, k);
             sum += x;
             squares += x * x;
         }
         double mean = sum / count, rms = std::sqrt(squares / count - mean * mean);
         expect(std::fabs(mean) < 0.02 && std::fabs(rms - 1) < 0.02,
                "unit normal over 40000 draws: mean " + std::to_string(mean) + ", rms " + std::to_string(rms));
     }},
    {"link_run_repeats_for_a_seed", [] {
         model::Parameters p = quiet();
         LinkRun a(p), b(p);
         expect(!a.edges.empty() && a.edges == b.edges, "same seed, same sampling edges");
         expect(!a.nibbles.empty() && a.nibbles == b.nibbles, "same seed, same bits");
         expect(a.inputs == b.inputs, "same seed, same sampler inputs");
         p.random_seed = 12;
         LinkRun c(p);
         expect(c.edges != a.edges, "another seed moves the strobe edges");
         expect(c.inputs != a.inputs, "another seed moves the data edges");
         p.data_jitter_rms_ps = p.strobe_jitter_rms_ps = 0;
         p.sampler_noise_rms_mv = 0;
         LinkRun quiet_run(p);
         double largest = 0;
         for (size_t k = 0; k < a.edges.size() && k < quiet_run.edges.size(); ++k)
             largest = std::max(largest, std::fabs(a.edges[k] - quiet_run.edges[k]));
         expect(largest > 0.3 && largest < 4, "strobe jitter of 0.5 ps rms moves edges by up to " + std::to_string(largest) + " ps");
         p.sampler_noise_rms_mv = -1;
         bool refused = false;
         try { model::Slice slice(p); } catch (const meas::Error&) { refused = true; }
         expect(refused, "negative noise refused");
     }},
    {"duty_at_the_pins", [] {
         model::Parameters p = model::nominal();
         model::Slice slice(p);
         expect(std::fabs(slice.ck_duty_pct(64) - 51.0) < 1e-9, "code 64: 50 % plus the path's 1 %");
         expect(std::fabs(slice.ck_duty_pct(74) - 54.5) < 1e-9, "ten codes up: 3.5 % more");
         p.strobe_duty_pct = 40;
         expect(std::fabs(model::Slice(p).ck_duty_pct(64) - 36.0) < 1e-9, "40 % sent reads 35 % at rxdqs");
     }},
    {"demux_nibbles_of_a_burst", [] {
         Run run(quiet(), 1, false, model::Pattern::gating, 12);
         std::vector<int> even, odd;
         for (const auto& event : run.events) {
             if (event.lane != 0 || event.wclk) continue;
             (event.side == 0 ? even : odd).push_back(event.nibble);
         }
         // falls 1 and 2 carry the stale register and the toggling preamble, then the data
         expect(even.size() == 4 && odd.size() == 4, "four falling wclk edges a demux in a BL16 burst");
         if (even.size() == 4 && odd.size() == 4) {
             expect(even[2] == 0x5 && even[3] == 0x3, "even bits of 0x0F33: nibbles 5 and 3");
             expect(odd[2] == 0x5 && odd[3] == 0x3, "odd bits of 0x0F33: nibbles 5 and 3");
         }
         expect(run.slice.openings().size() == 1 && run.slice.openings()[0].read == 0, "one opening, in the preamble");
     }},
    {"gate_closes_by_count", [] {
         model::Parameters p = quiet();
         Run bl16(p, 1, false, model::Pattern::prbs, 14);
         expect(bl16.slice.openings().size() == 1 && bl16.slice.openings()[0].falls == 16, "BL16 closes after 16 falling edges");
         Run bl32(p, 1, true, model::Pattern::prbs, 16);
         const auto& opening = bl32.slice.openings()[0];
         expect(opening.falls == 24, "BL32 closes after 24 falling edges");
         expect(opening.readings.size() == 3, "cont read at edges 4, 12 and 20 of a BL32 burst");
         if (opening.readings.size() == 3) {
             expect(std::fabs(opening.readings[0] - falling_edge(p, 4)) < 1e-6, "first reading at falling edge 4");
             expect(std::fabs(opening.readings[2] - falling_edge(p, 20)) < 1e-6, "third reading at falling edge 20");
         }
     }},
    {"gate_adds_8_edges_a_high_reading", [] {
         model::Parameters p = quiet();
         // three BL32 bursts: high up to edge 28, low at edge 36
         double middle = (falling_edge(p, 28) + falling_edge(p, 36)) / 2;
         Run three(p, 3, true, model::Pattern::prbs, 24, middle);
         expect(three.slice.openings()[0].falls == 56, "three BL32 bursts close after 4 + 48 + 4 edges");
         Run late(p, 3, true, model::Pattern::prbs, 24, falling_edge(p, 36) + 20);
         expect(late.slice.openings()[0].falls > 56, "a drop after the reading at edge 36 adds 8 more edges");
         Run early(p, 3, true, model::Pattern::prbs, 24, falling_edge(p, 28) - 20);
         expect(early.slice.openings()[0].falls == 48, "a drop before the reading at edge 28 closes 8 edges early");

         // three BL16 bursts: high up to edge 12, low at edge 20
         middle = (falling_edge(p, 12) + falling_edge(p, 20)) / 2;
         Run bl16(p, 3, false, model::Pattern::prbs, 16, middle);
         expect(bl16.slice.openings()[0].falls == 32, "three BL16 bursts close after 4 + 24 + 4 edges");
         Run held(p, 3, false, model::Pattern::prbs, 16);
         expect(held.slice.openings()[0].falls > 32, "cont held high keeps the gate open");
     }},
    {"detector_reads_40_as_low", [] {
         for (double duty : {40.0, 60.0}) {
             model::Parameters p = quiet();
             p.strobe_duty_pct = duty;
             Run run(p, 40, true, model::Pattern::prbs, 60);
             bool up = run.slice.decide(60000);
             expect(up == (duty < 50), "chop low: up means CK duty below 50 % at " + std::to_string(duty));
             const auto& decision = run.slice.decisions().back();
             expect(decision.toggling_ps > 40000, "the strobe has run for the whole window");
         }
     }},
    {"margin_follows_the_strobe", [] {
         model::Parameters p = quiet();
         model::Slice slice(p);
         model::Codes codes;
         codes.dsk.fill(32);
         codes.trim_even.fill(32);
         codes.trim_odd.fill(32);
         auto centred = slice.margin(0, codes);
         expect(centred.open && centred.early_ps < -20 && centred.late_ps > 20, "open both ways at the nominal codes");
         codes.dly = 256 + 120;
         auto late = slice.margin(0, codes);
         expect(late.open && std::fabs(late.late_ps - (centred.late_ps - 36)) < 0.5, "120 dly codes take 36 ps off the late side");
         p.skew_ps[0] = 20;
         auto skewed = model::Slice(p).margin(0, codes);
         expect(std::fabs(skewed.late_ps - (late.late_ps + 20)) < 0.5, "a later lane gains its skew on the late side");
     }},
    {"dsk_and_dly_tables_interpolate", [] {
         model::Parameters p = model::nominal();
         model::set_parameter(p, "dsk_rise_table", "0 20 32 50 63 72");
         model::set_parameter(p, "dsk_fall_table", "0 21 32 57 63 73");
         expect(std::fabs(p.dsk_delay_ps(16, true) - 15) < 1e-9, "rising code 16 halfway to code 32's 30 ps");
         expect(std::fabs(p.dsk_delay_ps(32, false) - 36) < 1e-9, "falling code 32 takes its own table");
         expect(std::fabs(p.dsk_delay_ps(70, true) - 52) < 1e-9, "held beyond the last code");
         expect(std::fabs(p.dly_delay_ps(100, true) - 30) < 1e-9, "no dly table keeps the nominal step");
         bool refused = false;
         try { model::set_parameter(p, "dsk_rise_table", "0 20 32 50 16 72"); } catch (const meas::Error&) { refused = true; }
         expect(refused, "codes out of order refused");
         refused = false;
         try { model::set_parameter(p, "dsk_rise_table", "0 20 32"); } catch (const meas::Error&) { refused = true; }
         expect(refused, "an odd count refused");
     }},
    {"measured_parameters_and_their_notes", [] {
         model::Parameters p = model::nominal();
         double drawn = p.offset_odd_mv[5];
         model::set_parameter(p, "sampler_offset_mv", "-1.5");
         model::set_parameter(p, "sampler_offset_mv", "2");
         expect(std::fabs(p.offset_odd_mv[5] - (drawn + 2)) < 1e-12, "a systematic offset moves every drawn one once");
         model::set_parameter(p, "offset_seed", "1");
         expect(std::fabs(p.offset_odd_mv[5] - (drawn + 2)) < 1e-12, "a new draw keeps the systematic offset");
         expect(std::fabs(p.path_duty_at(70) - (6 * p.dcc_step_pct + p.path_duty_pct)) < 1e-12, "no dcc table keeps the step");
         model::set_parameter(p, "dcc_duty_table", "40 -7 64 0.5 88 10");
         expect(std::fabs(p.path_duty_at(76) - 5.25) < 1e-12, "dcc code 76 halfway between 0.5 and 10 %");
         expect(std::fabs(p.path_duty_at(20) + 7) < 1e-12, "held below the first code");
         auto notes = model::read_parameter_notes(cases + "good.par");
         expect(notes.at("gate_step_ps") == "gate deck, code 31 less code 0", "the comment after a value is its note");
         expect(notes.at("round_trip_ps").empty(), "a value without a comment has an empty note");
     }},
    {"channel_steps_from_a_victim_wave", [] {
         model::Channel c = model::extract_channel(victim_wave(), bench_events(), 1.0);
         expect(std::fabs(c.low_v) < 1e-6 && std::fabs(c.high_v - 0.4) < 1e-4, "DC levels 0 and 400 mV");
         expect(std::fabs(c.pad_delay_ps - (100 + 20 * std::log(2.0))) < 0.3, "half the swing 113.9 ps after launch");
         expect(std::fabs(c.own_fall.final() + 0.4) < 1e-12 && std::fabs(c.own_rise.final() - 0.4) < 1e-12,
                "own steps end at plus and minus the swing");
         expect(std::fabs(c.own_fall.at(100 + 20 * std::log(2.0)) + 0.2) < 0.002, "falling step half down at the same delay");
         expect(std::fabs(c.neighbour_rise.at(120) - 0.03) < 0.001, "rising neighbour +30 mV at 120 ps");
         expect(std::fabs(c.neighbour_fall.at(120) + 0.03) < 0.001, "falling neighbour -30 mV at 120 ps");
         expect(c.neighbour_rise.final() == 0 && c.neighbour_rise.at(5000) == 0, "crosstalk ends at zero");
         bool refused = false;
         auto swapped = bench_events();
         std::swap(swapped.own_rise, swapped.own_fall);
         try { model::extract_channel(victim_wave(), swapped, 1.0); } catch (const meas::Error&) { refused = true; }
         expect(refused, "edges out of order refused");
         refused = false;
         auto late = bench_events();
         late.neighbour_window = 2000;
         try { model::extract_channel(victim_wave(), late, 1.0); } catch (const meas::Error&) { refused = true; }
         expect(refused, "a window past the end of the run refused");
     }},
    {"receiver_transfer_without_lag_or_ripple", [] {
         // 3x gain into a 300 mV limit, a 20 ps pole and 20 mV of 6 GHz clock ripple
         model::ReceiverEvents e{300, 1500, 2700, 3000, 500, 166.667};
         auto input = wave_of(3500, [](double t) {
             if (t < 300) return -0.2;
             if (t < 1500) return -0.2 + 0.4 * (t - 300) / 1200;
             if (t < 2700) return 0.2 - 0.4 * (t - 1500) / 1200;
             return t < 3000 ? -0.2 : 0.2;
         });
         meas::Waveform output = input;
         double state = 0.3 * std::tanh(-2.0);
         for (size_t k = 0; k < output.value.size(); ++k) {
             state += (0.3 * std::tanh(input.value[k] / 0.1) - state) * (1 - std::exp(-1.0 / 20));
             output.value[k] = state + 0.02 * std::sin(2 * M_PI * k / 166.667);
         }
         model::Receiver r = model::extract_receiver(input, output, e, 41, 1.0);
         expect(std::fabs(r.transfer(0)) < 2, "no output at zero input, the lag cancelled");
         // Each point is the mean over one clock period, in which the ramp moves 56 mV, so the
         // curved transfer reads 135.9 mV at +50 mV where tanh gives 138.7, and about 1 mV less
         // between points 8 mV apart.
         expect(std::fabs(r.transfer(50) - 135.9) < 1.5, "135.9 mV out at +50 mV in");
         expect(std::fabs(r.transfer(-50) + 135.9) < 1.5, "-135.9 mV out at -50 mV in");
         expect(std::fabs(r.half_delay_ps() - 20 * std::log(2.0)) < 2, "half the step after 13.9 ps");
         bool refused = false;
         auto flat = output;
         for (double& v : flat.value) v = 0.1;
         try { model::extract_receiver(input, flat, e, 41, 1.0); } catch (const meas::Error&) { refused = true; }
         expect(refused, "an output that does not follow its input refused");
     }},
    {"lane_wave_isolated_bit_and_crosstalk", [] {
         // 400 mV steps 50 ps after launch, a neighbour adding 50 mV, a receiver of gain 2 at once
         model::Channel c;
         c.high_v = 0.4;
         for (int k = 0; k < 2000; ++k) {
             c.own_rise.value.push_back(k >= 50 ? 0.4 : 0.0);
             c.own_fall.value.push_back(k >= 50 ? -0.4 : 0.0);
             c.neighbour_rise.value.push_back(k >= 50 && k < 1000 ? 0.05 : 0.0);
             c.neighbour_fall.value.push_back(k >= 50 && k < 1000 ? -0.05 : 0.0);
         }
         model::Receiver r;
         r.input_mv = {-1000, 1000};
         r.output_mv = {-2000, 2000};
         r.step.value = {1, 1, 1, 1};
         model::LaneWave wave(c, r, 0.2, 83.333, 16);
         wave.add_bits(0, 0, {0, 1, 0, 0});
         wave.add_bits(1, 0, {1, 1, 1, 1, 1});
         expect(std::fabs(wave.input_mv(40) + 400) < 1e-6, "-400 mV before anything arrives");
         expect(std::fabs(wave.input_mv(100) + 300) < 1e-6, "the rising neighbour lifts the low level by 100 mV");
         expect(std::fabs(wave.input_mv(175) - 500) < 1e-6, "the isolated 1 reads +400 mV plus 100 mV");
         expect(std::fabs(wave.input_mv(300) + 300) < 1e-6, "back low after the bit");
         expect(std::fabs(wave.input_mv(1500) + 400) < 1e-6, "the neighbour's crosstalk ends 950 ps after it falls");
         bool refused = false;
         try { wave.add_bits(3, 0, {1}); } catch (const meas::Error&) { refused = true; }
         expect(refused, "a fourth line refused");
     }},
};

}  // namespace

int main() {
    std::printf("model tests\n");
    for (const auto& test : tests) {
        int before = failures;
        try {
            test.second();
        } catch (const std::exception& error) {
            std::printf("    FAIL threw %s\n", error.what());
            ++failures;
        }
        std::printf("  %s %s\n", failures == before ? "pass" : "FAIL", test.first.c_str());
    }
    std::printf("%s: %d failed checks\n", failures ? "FAIL" : "pass", failures);
    return failures ? 1 : 0;
}
