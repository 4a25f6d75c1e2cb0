// Behavioural slice at byte width
#include "slice.hpp"

#include "meas/error.hpp"
#include "meas/prbs.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace model {

namespace {

const int gating_word = 0x0F33;
const int mark_word = 0xCCF0;

// random streams: data lines from 1, the strobe, the samplers from 32
const unsigned data_stream = 1;
const unsigned strobe_stream = 16;
const unsigned sampler_stream = 32;

double unit(uint64_t& state) {
    state += 0x9e3779b97f4a7c15ull;
    uint64_t z = state;
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ull;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebull;
    z ^= z >> 31;
    return static_cast<double>(z >> 11) / 9007199254740992.0;
}

}  // namespace

std::vector<int> read_bits(Pattern pattern, int seed, int bits, int lane) {
    std::vector<int> out(static_cast<size_t>(bits), 0);
    switch (pattern) {
        case Pattern::gating:
            for (int j = 0; j < bits; ++j) out[j] = (gating_word >> (j % 16)) & 1;
            break;
        case Pattern::mark:
            for (int j = 16; j < bits && j < 32; ++j) out[j] = (mark_word >> (j - 16)) & 1;
            break;
        case Pattern::prbs: {
            meas::Prbs7 prbs(meas::line_seed(static_cast<unsigned>(seed), lane));
            for (int j = 0; j < bits; ++j) out[j] = prbs.next();
            break;
        }
    }
    return out;
}

double gaussian(unsigned seed, unsigned stream, long index) {
    uint64_t state = (static_cast<uint64_t>(seed) << 48) ^ (static_cast<uint64_t>(stream) << 36) ^
                     static_cast<uint64_t>(index);
    double radius = std::sqrt(-2 * std::log(1 - unit(state)));
    return radius * std::cos(2 * M_PI * unit(state));
}

Slice::Slice(const Parameters& parameters) : p_(parameters) {
    if (!(p_.period_ps > 0) || !(p_.dq_tau_ps > 0) || !(p_.detector_tau_ps > 0) || !(p_.gate_step_ps > 0))
        throw meas::Error("periods, time constants and the gate step must be positive");
    duty_rx_ = 50 + (p_.strobe_duty_pct - 50) * p_.channel_duty_gain;
    if (duty_rx_ <= 0 || duty_rx_ >= 100) throw meas::Error("the strobe duty at rxdqs leaves 0 to 100 %");
    if (!(p_.data_jitter_rms_ps >= 0) || !(p_.strobe_jitter_rms_ps >= 0) || !(p_.sampler_noise_rms_mv >= 0))
        throw meas::Error("random jitter and noise must not be negative");
    chatter_state_ = p_.chatter_seed;
    for (auto& wave : dq_) wave.push_back({-1e12, -p_.dq_swing_mv, -p_.dq_swing_mv});
}

double Slice::ck_duty_pct(int dcc) const {
    return duty_rx_ + p_.path_duty_at(dcc);
}

// commands

void Slice::command(double time, int bursts, bool bl32, Pattern pattern, int seed) {
    Read read;
    read.command = time;
    read.start = time + p_.round_trip_ps;
    read.bursts = std::max(1, bursts);
    read.bl32 = bl32;
    read.pattern = pattern;
    read.seed = seed;
    double T = p_.period_ps;
    read.end = read.start + (4 + 4 + read.data_periods() + 4 + 2) * T;
    if (!reads_.empty() && read.start < reads_.back().end) ++overlapping_reads_;
    reads_.push_back(read);

    // DQ starts with the first data period, edge-aligned with the strobe at the DRAM
    int bits = 2 * read.data_periods();
    if (!link_.empty()) {
        link_bits(read.start + 8 * T, pattern, seed, bits);
        return;
    }
    for (int lane = 0; lane < lanes; ++lane)
        append_bits(lane, read.start + 8 * T + p_.dq_delay_ps + p_.skew_ps[lane], read_bits(pattern, seed, bits, lane));
}

// link model: each lane between its two neighbours, the outer two beside lanes 0 and 7 carrying
// PRBS7 in every read
// The bits are launched early by the pad delay and the receiver's delay to half its step, so
// that DQ crosses at the sampler inputs dq_delay_ps after the data period starts, as in the
// behavioural slice.
void Slice::attach_link(const Channel& channel, const Receiver& receiver, double vref_v) {
    channel_ = channel;
    receiver_ = receiver;
    link_.clear();
    for (int lane = 0; lane < lanes; ++lane) link_.emplace_back(channel_, receiver_, vref_v, p_.ui_ps(), 16);
}

void Slice::set_history(double history_ps) {
    for (auto& wave : link_) wave.set_history(history_ps);
}

void Slice::link_bits(double data_start, Pattern pattern, int seed, int bits) {
    std::vector<std::vector<int>> line(lanes + 2);
    std::vector<std::vector<double>> shift(lanes + 2);
    std::vector<double> skew(lanes + 2, 0.0);
    for (int lane = 0; lane < lanes; ++lane) {
        line[lane + 1] = read_bits(pattern, seed, bits, lane);
        skew[lane + 1] = p_.skew_ps[lane];
    }
    line[0] = read_bits(Pattern::prbs, seed, bits, -1);
    line[lanes + 1] = read_bits(Pattern::prbs, seed, bits, lanes);

    // draw every bit boundary's jitter once a line, so that a lane and its neighbours see the same edges
    for (size_t k = 0; k < line.size(); ++k) {
        for (int j = 0; j <= bits; ++j)
            shift[k].push_back(p_.data_jitter_rms_ps *
                               gaussian(p_.random_seed, data_stream + static_cast<unsigned>(k), line_edges_[k] + j));
        line_edges_[k] += bits + 1;
    }

    double launch = data_start + p_.dq_delay_ps - channel_.pad_delay_ps - receiver_.half_delay_ps();
    for (int lane = 0; lane < lanes; ++lane) {
        link_[lane].add_bits(0, launch + skew[lane + 1], line[lane + 1], shift[lane + 1]);
        link_[lane].add_bits(1, launch + skew[lane], line[lane], shift[lane]);
        link_[lane].add_bits(2, launch + skew[lane + 2], line[lane + 2], shift[lane + 2]);
    }
}

double Slice::input_mv(int lane, double time) {
    if (link_.empty()) return level_at(dq_[lane], time, p_.dq_tau_ps, hint_[lane]);
    return link_[lane].input_mv(time);
}

void Slice::set_en(double time, bool en) {
    if (en && !en_) {
        armed_ = true;
        enabled_time_ = time;
        armed_time_ = time + p_.gate_delay_ps + codes_.gate_fine * p_.gate_step_ps;
        gate_bl32_ = codes_.gate_bl32;
        open_ = false;
        shut_ = false;
    } else if (!en && en_) {
        if (open_) {
            edges_.push({time + p_.gate_run_fall_ps, -1, 3});
            openings_.back().by_count = shut_;
        }
        open_ = false;
        shut_ = false;
        armed_ = false;
    }
    en_ = en;
}

// detector

void Slice::filter_to(double time) {
    double dt = time - filter_time_;
    if (dt <= 0) return;
    double u = ck0_ ? p_.vdd : 0.0;
    double x = dt / p_.detector_tau_ps;
    double a = std::exp(-x);
    filter2_ = u + (filter2_ - u) * a + (filter1_ - u) * x * a;
    filter1_ = u + (filter1_ - u) * a;
    filter_time_ = time;
}

bool Slice::decide(double time) {
    filter_to(time);
    double ck = filter2_;
    double ckb = p_.vdd - filter2_;
    double difference = codes_.chop ? ck - ckb : ckb - ck;
    Decision decision;
    decision.time = time;
    decision.chop = codes_.chop;
    decision.up = difference > p_.detector_offset_mv * 1e-3;
    decision.toggling_ps = (time - last_ck0_edge_ <= p_.period_ps) ? time - toggling_since_ : 0.0;
    decisions_.push_back(decision);
    return decision.up;
}

// rxdqs output: the read strobes, and chatter while DQS is high impedance

bool Slice::next_transition(double end, double& time, bool& level) {
    const double T = p_.period_ps;
    while (true) {
        while (read_index_ < reads_.size() && reads_[read_index_].end <= cursor_) ++read_index_;
        const Read* read = (p_.strobe_present && read_index_ < reads_.size()) ? &reads_[read_index_] : nullptr;

        if (read && cursor_ >= read->start) {
            double first = read->start + 4 * T;
            double high = duty_rx_ / 100 * T;
            int count = 8 + read->data_periods();
            double next = std::numeric_limits<double>::infinity();
            bool rising = false;
            long k = cursor_ < first ? 0 : static_cast<long>(std::floor((cursor_ - first) / T));
            for (long j = k; j <= k + 1 && j < count; ++j) {
                double rise = first + j * T;
                double fall = rise + high;
                if (rise > cursor_ + 1e-9) {
                    next = rise;
                    rising = true;
                    break;
                }
                if (fall > cursor_ + 1e-9) {
                    next = fall;
                    rising = false;
                    break;
                }
            }
            if (next == std::numeric_limits<double>::infinity()) {
                cursor_ = read->end;
                continue;
            }
            if (next >= end) return false;
            cursor_ = next;
            level_ = rising;
            time = next;
            level = rising;
            return true;
        }

        double next_start = read ? read->start : std::numeric_limits<double>::infinity();
        if (!pending_) {
            double low = p_.chatter_low_min_ps + unit(chatter_state_) * (p_.chatter_low_max_ps - p_.chatter_low_min_ps);
            double high = p_.chatter_high_min_ps + unit(chatter_state_) * (p_.chatter_high_max_ps - p_.chatter_high_min_ps);
            pending_time_ = cursor_ + (level_ ? high : low);
            pending_ = true;
        }
        if (pending_time_ >= next_start) {
            if (next_start >= end) return false;
            pending_ = false;
            cursor_ = next_start;
            if (level_) {
                level_ = false;
                time = next_start;
                level = false;
                return true;
            }
            continue;
        }
        if (pending_time_ >= end) return false;
        cursor_ = pending_time_;
        level_ = !level_;
        pending_ = false;
        time = cursor_;
        level = level_;
        return true;
    }
}

// gate

void Slice::open_gate(double time) {
    open_ = true;
    shut_ = false;
    falls_ = 0;
    limit_ = gate_bl32_ ? 24 : 16;
    edges_.push({time, -1, 2});

    Opening opening;
    opening.time = time;
    opening.enabled = enabled_time_;
    for (size_t k = 0; k < reads_.size(); ++k) {
        if (time >= reads_[k].start && time < reads_[k].start + 4 * p_.period_ps) {
            opening.read = static_cast<int>(k);
            opening.into_preamble_ps = time - reads_[k].start;
        }
    }
    openings_.push_back(opening);
}

double Slice::ck_shift(int lane, bool rising) const {
    double base = p_.strobe_delay_ps + p_.dly_delay_ps(codes_.dly, rising) + p_.dsk_delay_ps(codes_.dsk[lane], rising);
    double stretch = p_.path_duty_at(codes_.dcc) / 100 * p_.period_ps;
    return rising ? base - stretch / 2 : base + stretch / 2;
}

void Slice::strobe_edge(double time, bool rising) {
    double jitter = 0;
    if (!link_.empty()) jitter = p_.strobe_jitter_rms_ps * gaussian(p_.random_seed, strobe_stream, strobe_edges_++);
    for (int lane = 0; lane < lanes; ++lane)
        edges_.push({time + jitter + ck_shift(lane, rising), lane, rising ? 0 : 1});
    if (rising) return;

    // count falling edges
    ++falls_;
    openings_.back().falls = falls_;

    // read cont as the third counter stage rises, at edges 4, 12, 20 and so on
    if (falls_ % 8 == 4) {
        openings_.back().readings.push_back(time);
        if (codes_.gate_cont) limit_ += 8;
    }
    if (falls_ >= limit_) shut_ = true;
}

// DQ

void Slice::append(std::deque<Segment>& wave, double time, double target, double tau) {
    const Segment& last = wave.back();
    if (target == last.target) return;
    time = std::max(time, last.start + 1e-3);
    double level = last.target + (last.level - last.target) * std::exp(-(time - last.start) / tau);
    wave.push_back({time, level, target});
}

// Samples come nearly in time order, so the search walks on from the last segment found.
double Slice::level_at(const std::deque<Segment>& wave, double time, double tau, size_t& hint) {
    if (hint >= wave.size()) hint = wave.size() - 1;
    if (wave[hint].start > time) {
        auto after = std::upper_bound(wave.begin(), wave.end(), time,
                                      [](double t, const Segment& segment) { return t < segment.start; });
        if (after == wave.begin()) {
            hint = 0;
            return wave.front().level;
        }
        hint = static_cast<size_t>(after - wave.begin()) - 1;
    } else {
        while (hint + 1 < wave.size() && wave[hint + 1].start <= time) ++hint;
    }
    const Segment& segment = wave[hint];
    return segment.target + (segment.level - segment.target) * std::exp(-(time - segment.start) / tau);
}

double Slice::jitter(int lane, long bit) const {
    uint64_t state = (static_cast<uint64_t>(p_.jitter_seed) << 40) ^ (static_cast<uint64_t>(lane) << 32) ^
                     static_cast<uint64_t>(bit);
    return (2 * unit(state) - 1) * p_.dq_jitter_ps;
}

void Slice::append_bits(int lane, double start, const std::vector<int>& bits) {
    double swing = p_.dq_swing_mv;
    double ui = p_.ui_ps();
    long index = bit_count_[lane];
    for (size_t j = 0; j < bits.size(); ++j)
        append(dq_[lane], start + j * ui + jitter(lane, index + static_cast<long>(j)), bits[j] ? swing : -swing,
               p_.dq_tau_ps);
    append(dq_[lane], start + bits.size() * ui + jitter(lane, index + static_cast<long>(bits.size())), -swing,
           p_.dq_tau_ps);
    bit_count_[lane] = index + static_cast<long>(bits.size()) + 1;
}

bool Slice::sample(int lane, int side, double time) {
    double input;
    if (link_.empty()) {
        input = codes_.cal ? 0.0 : level_at(dq_[lane], time, p_.dq_tau_ps, hint_[lane]);
    } else {
        input = codes_.cal ? receiver_.transfer(0) : link_[lane].input_mv(time + p_.aperture_ps);
        unsigned stream = sampler_stream + static_cast<unsigned>(2 * lane + side);
        input += p_.sampler_noise_rms_mv * gaussian(p_.random_seed, stream, sampler_decisions_[lane][side]++);
    }
    double offset = side ? p_.offset_odd_mv[lane] : p_.offset_even_mv[lane];
    int trim = side ? codes_.trim_odd[lane] : codes_.trim_even[lane];
    return input + offset - (trim - 32) * p_.trim_step_mv > 0;
}

// time steps

void Slice::advance(double end) {
    double time;
    bool level;
    while (next_transition(end, time, level)) {
        bool opened_on_this = false;
        if (en_ && armed_ && !open_ && armed_time_ <= time) {
            if (level) open_gate(armed_time_);
            else {
                open_gate(time);
                opened_on_this = true;
            }
        }
        if (open_ && !shut_ && !opened_on_this) strobe_edge(time, level);
    }
    if (en_ && armed_ && !open_ && armed_time_ < end && !level_) open_gate(armed_time_);

    // strobe edges at the lanes, in time order
    while (!edges_.empty() && edges_.top().time < end) {
        Edge edge = edges_.top();
        edges_.pop();
        if (edge.kind == 2 || edge.kind == 3) {
            for (int lane = 0; lane < lanes; ++lane) {
                for (auto& demux : demux_[lane]) {
                    if (edge.kind == 3) {
                        int side = static_cast<int>(&demux - &demux_[lane][0]);
                        if (demux.wclk || demux.q) events_.push({edge.time + p_.wclk_delay_ps, lane, side, false, 0});
                        demux.wclk = false;
                        demux.q = 0;
                    }
                    demux.running = edge.kind == 2;
                    demux.edges = 0;
                }
            }
            continue;
        }

        bool rising = edge.kind == 0;
        if (edge.lane == 0) {
            filter_to(edge.time);
            ck0_ = rising;
            if (edge.time - last_ck0_edge_ > 0.75 * p_.period_ps) toggling_since_ = edge.time;
            last_ck0_edge_ = edge.time;
        }

        // CK rise clocks the even sampler and demux, CKB rise (CK fall) the odd ones
        int side = rising ? 0 : 1;
        Demux& demux = demux_[edge.lane][side];
        if (!demux.running) continue;
        int bit = sample(edge.lane, side, edge.time) ? 1 : 0;
        if (recording_) sampling_edges_[edge.lane][side].push_back(edge.time);
        ++demux.edges;
        if (demux.edges % 4 == 1) {
            demux.q = demux.shift;
            demux.wclk = true;
            events_.push({edge.time + p_.wclk_delay_ps, edge.lane, side, true, demux.q});
        } else if (demux.edges % 4 == 3) {
            demux.wclk = false;
            events_.push({edge.time + p_.wclk_delay_ps, edge.lane, side, false, demux.q});
        }
        demux.shift = (demux.shift >> 1) | (bit << 3);
    }

    // forget DQ older than anything still to be sampled
    for (int lane = 0; lane < lanes; ++lane) {
        auto& wave = dq_[lane];
        while (wave.size() > 2 && wave[1].start < end - 20000) {
            wave.pop_front();
            if (hint_[lane] > 0) --hint_[lane];
        }
    }
}

bool Slice::next_event(double before, DemuxEvent& event) {
    if (events_.empty() || events_.top().time >= before) return false;
    event = events_.top();
    events_.pop();
    return true;
}

// sampling margins

Slice::Margin Slice::margin(int lane, const Codes& codes) const {
    const double T = p_.period_ps;
    const double ui = p_.ui_ps();
    const int bits = 254;
    std::vector<int> sent = read_bits(Pattern::prbs, 0x35, bits, lane);

    std::deque<Segment> wave;
    wave.push_back({-1e12, -p_.dq_swing_mv, -p_.dq_swing_mv});
    for (int j = 0; j < bits; ++j)
        append(wave, j * ui + jitter(lane, 1000000 + j), sent[j] ? p_.dq_swing_mv : -p_.dq_swing_mv, p_.dq_tau_ps);

    double base = p_.strobe_delay_ps + p_.dly_delay_ps(codes.dly, true) + p_.dsk_delay_ps(codes.dsk[lane], true) -
                  p_.dq_delay_ps - p_.skew_ps[lane];
    double stretch = p_.path_duty_at(codes.dcc) / 100 * T;
    double rise = base - stretch / 2;
    double fall = duty_rx_ / 100 * T + base + stretch / 2;
    double threshold_even = -(p_.offset_even_mv[lane] - (codes.trim_even[lane] - 32) * p_.trim_step_mv);
    double threshold_odd = -(p_.offset_odd_mv[lane] - (codes.trim_odd[lane] - 32) * p_.trim_step_mv);

    auto reads_all = [&](double shift) {
        size_t hint = 0;
        for (int n = 4; n < bits / 2 - 4; ++n) {
            double even = level_at(wave, 2 * n * ui + rise + shift, p_.dq_tau_ps, hint);
            double odd = level_at(wave, 2 * n * ui + fall + shift, p_.dq_tau_ps, hint);
            if ((even > threshold_even) != (sent[2 * n] == 1)) return false;
            if ((odd > threshold_odd) != (sent[2 * n + 1] == 1)) return false;
        }
        return true;
    };

    Margin result;
    const double step = 0.25;
    if (!reads_all(0)) return result;
    result.open = true;
    double shift = 0;
    while (shift > -ui && reads_all(shift - step)) shift -= step;
    result.early_ps = shift;
    shift = 0;
    while (shift < ui && reads_all(shift + step)) shift += step;
    result.late_ps = shift;
    return result;
}

}  // namespace model
