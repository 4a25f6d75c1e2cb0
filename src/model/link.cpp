// Link model of the DQ path
#include "link.hpp"

#include "meas/error.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace model {

namespace {

const double unfiltered = std::numeric_limits<double>::quiet_NaN();

Response cut(const meas::Waveform& wave, double launch, double end, double step_ps) {
    if (!(end > launch)) throw meas::Error("a response window must have a positive length");
    if (launch * 1e-12 < wave.start() || end * 1e-12 > wave.stop())
        throw meas::Error("a response window leaves the simulated span");
    Response response;
    response.step_ps = step_ps;
    double base = wave.at(launch * 1e-12);
    for (double t = 0; launch + t < end; t += step_ps) response.value.push_back(wave.at((launch + t) * 1e-12) - base);
    if (response.value.size() < 4) throw meas::Error("a response window holds fewer than four points");
    return response;
}

void scale_to(Response& response, double final) {
    double measured = response.final();
    if (std::fabs(measured) < 0.2 * std::fabs(final) || measured * final <= 0)
        throw meas::Error("an own response does not settle near the DC swing");
    for (double& v : response.value) v *= final / measured;
}

// Remove the straight line from 0 at the launch to the last value, which holds the victim's own
// settling tail and any DC coupling, so that the response ends at zero.
void level_out(Response& response) {
    double last = response.final();
    double n = static_cast<double>(response.value.size() - 1);
    for (size_t k = 0; k < response.value.size(); ++k) response.value[k] -= last * static_cast<double>(k) / n;
    response.value.back() = 0;
}

double mean_over(const meas::Waveform& wave, double from, double to) {
    const int samples = 64;
    double sum = 0;
    for (int k = 0; k < samples; ++k) sum += wave.at((from + (to - from) * (k + 0.5) / samples) * 1e-12);
    return sum / samples;
}

// first time in [from, to] where the wave passes the level, in ps
double passing(const meas::Waveform& wave, double from, double to, double level) {
    double step = 0.25;
    double previous = wave.at(from * 1e-12) - level;
    for (double t = from + step; t <= to; t += step) {
        double now = wave.at(t * 1e-12) - level;
        if ((previous < 0) != (now < 0)) return t - step * now / (now - previous);
        previous = now;
    }
    throw meas::Error("a level is not passed inside its window");
}

}  // namespace

Channel extract_channel(const meas::Waveform& victim, const ChannelEvents& events, double step_ps) {
    if (!(events.own_rise < events.own_fall && events.own_fall < events.neighbour_rise &&
          events.neighbour_rise < events.neighbour_fall && events.neighbour_window > 0))
        throw meas::Error("channel events must come in the order own rise, own fall, neighbour rise, neighbour fall");
    Channel channel;
    channel.low_v = victim.at(events.own_rise * 1e-12);
    channel.own_rise = cut(victim, events.own_rise, events.own_fall, step_ps);
    channel.high_v = channel.low_v + channel.own_rise.final();
    double swing = channel.high_v - channel.low_v;
    if (!(swing > 0.05)) throw meas::Error("the victim swings less than 50 mV at the far pad");
    channel.own_fall = cut(victim, events.own_fall, events.neighbour_rise, step_ps);
    scale_to(channel.own_fall, -swing);

    channel.neighbour_rise = cut(victim, events.neighbour_rise, events.neighbour_rise + events.neighbour_window, step_ps);
    channel.neighbour_fall = cut(victim, events.neighbour_fall, events.neighbour_fall + events.neighbour_window, step_ps);
    level_out(channel.neighbour_rise);
    level_out(channel.neighbour_fall);

    const Response& rise = channel.own_rise;
    for (size_t k = 1; k < rise.value.size(); ++k) {
        if (rise.value[k] >= swing / 2) {
            double fraction = (swing / 2 - rise.value[k - 1]) / (rise.value[k] - rise.value[k - 1]);
            channel.pad_delay_ps = (static_cast<double>(k - 1) + fraction) * step_ps;
            break;
        }
    }
    if (!(channel.pad_delay_ps > 0)) throw meas::Error("the own rise never reaches half the swing");
    return channel;
}

double Receiver::transfer(double input) const {
    if (input_mv.size() < 2) throw meas::Error("the receiver transfer has fewer than two points");
    if (input <= input_mv.front()) return output_mv.front();
    if (input >= input_mv.back()) return output_mv.back();
    auto after = std::upper_bound(input_mv.begin(), input_mv.end(), input);
    size_t k = static_cast<size_t>(after - input_mv.begin());
    double fraction = (input - input_mv[k - 1]) / (input_mv[k] - input_mv[k - 1]);
    return output_mv[k - 1] + (output_mv[k] - output_mv[k - 1]) * fraction;
}

double Receiver::half_delay_ps() const {
    for (size_t k = 1; k < step.value.size(); ++k) {
        if (step.value[k] >= 0.5) {
            double fraction = (0.5 - step.value[k - 1]) / (step.value[k] - step.value[k - 1]);
            return (static_cast<double>(k - 1) + fraction) * step.step_ps;
        }
    }
    throw meas::Error("the receiver step never reaches half");
}

Receiver extract_receiver(const meas::Waveform& input, const meas::Waveform& output, const ReceiverEvents& events,
                          int points, double step_ps) {
    if (points < 3) throw meas::Error("the receiver transfer needs three points at least");
    if (!(events.ramp_start < events.ramp_top && events.ramp_top < events.ramp_end && events.ramp_end <= events.step_time &&
          events.clock_period > 0 && events.step_window > 2 * events.clock_period))
        throw meas::Error("receiver events out of order");
    double half = events.clock_period / 2;

    // levels inside the ramp, far enough from its ends for a whole clock period either side
    double low = input.at(events.ramp_start * 1e-12), high = input.at(events.ramp_top * 1e-12);
    if (!(high - low > 0.01)) throw meas::Error("the receiver input ramp spans less than 10 mV");
    double rate_up = (high - low) / (events.ramp_top - events.ramp_start);
    double rate_down = (high - low) / (events.ramp_end - events.ramp_top);
    double margin = 1.5 * half * std::max(rate_up, rate_down);
    if (!(high - low > 4 * margin)) throw meas::Error("the receiver ramp is too fast for its clock period");

    Receiver receiver;
    for (int k = 0; k < points; ++k) {
        double level = low + margin + (high - low - 2 * margin) * k / (points - 1);
        double up = passing(input, events.ramp_start, events.ramp_top, level);
        double down = passing(input, events.ramp_top, events.ramp_end, level);
        double out = (mean_over(output, up - half, up + half) + mean_over(output, down - half, down + half)) / 2;
        receiver.input_mv.push_back(level * 1e3);
        receiver.output_mv.push_back(out * 1e3);
    }
    if (!(receiver.output_mv.back() > receiver.output_mv.front()))
        throw meas::Error("the receiver output does not rise with its input");

    // step response, with the output's clock ripple averaged out of its two end levels
    double before = mean_over(output, events.step_time - events.clock_period, events.step_time);
    double end = events.step_time + events.step_window;
    double after = mean_over(output, end - events.clock_period, end);
    if (std::fabs(after - before) < 0.01) throw meas::Error("the receiver output moves less than 10 mV on its step");
    // Start the step response where the input passes the middle of its step, because the replayed
    // transfer output changes when the pad passes the same level, not at the start of the edge.
    double input_before = mean_over(input, events.step_time - events.clock_period, events.step_time);
    double input_after = mean_over(input, end - events.clock_period, end);
    double launch = passing(input, events.step_time - events.clock_period / 4, end, (input_before + input_after) / 2);
    receiver.step.step_ps = step_ps;
    for (double t = 0; launch + t < end - events.clock_period / 2; t += step_ps)
        receiver.step.value.push_back((output.at((launch + t) * 1e-12) - before) / (after - before));
    receiver.step.value.push_back(1.0);
    return receiver;
}

// lane waveform

LaneWave::LaneWave(const Channel& channel, const Receiver& receiver, double vref_v, double ui_ps, int grid_per_ui)
    : channel_(channel), receiver_(receiver), vref_mv_(vref_v * 1e3), ui_ps_(ui_ps), step_ps_(ui_ps / grid_per_ui) {
    if (grid_per_ui < 4) throw meas::Error("the lane grid needs four points a UI at least");
    const Response& step = receiver.step;
    double length = step.step_ps * static_cast<double>(step.value.size());
    // Give each tap the step's change over the grid interval centred on it. Taps that end on the
    // grid points delay a smooth input by half a grid step (2.6 ps at 16 points a UI).
    double previous = 0;
    for (double t = 0; t <= length + step_ps_; t += step_ps_) {
        double now = step.at(t + step_ps_ / 2);
        impulse_.push_back(now - previous);
        previous = now;
    }
    impulse_.back() += 1 - previous;
}

void LaneWave::add_bits(int line, double start_ps, const std::vector<int>& bits, const std::vector<double>& shift_ps) {
    if (line < 0 || line > 2) throw meas::Error("a lane has lines 0 to 2");
    if (!shift_ps.empty() && shift_ps.size() != bits.size() + 1)
        throw meas::Error("edge shifts take one value a bit boundary, the return to idle included");
    auto& list = transitions_[line];
    bool level = list.empty() ? false : list.back().rising;
    if (start_ps < line_end_[line] - 1e-6) start_ps = line_end_[line];
    for (size_t k = 0; k <= bits.size(); ++k) {
        bool bit = k < bits.size() && bits[k];
        if (bit != level) {
            // keep the edges in time order where a burst follows the last one without a gap
            double time = start_ps + static_cast<double>(k) * ui_ps_ + (shift_ps.empty() ? 0.0 : shift_ps[k]);
            if (!list.empty()) time = std::max(time, list.back().time);
            list.push_back({time, bit});
            level = bit;
        }
    }
    line_end_[line] = start_ps + static_cast<double>(bits.size()) * ui_ps_;
}

double LaneWave::pad_at(double time_ps) {
    const Response* rise[3] = {&channel_.own_rise, &channel_.neighbour_rise, &channel_.neighbour_rise};
    const Response* fall[3] = {&channel_.own_fall, &channel_.neighbour_fall, &channel_.neighbour_fall};
    double swing = channel_.high_v - channel_.low_v;
    double v = 0;
    for (int line = 0; line < 3; ++line) {
        auto& list = transitions_[line];
        double window = rise[line]->step_ps * static_cast<double>(rise[line]->value.size());

        // retire edges whose response has settled
        while (active_[line] < list.size() && list[active_[line]].time <= time_ps - window) {
            if (line == 0) level_ = list[active_[line]].rising;
            ++active_[line];
        }
        bool level = level_;
        for (size_t k = active_[line]; k < list.size() && list[k].time <= time_ps; ++k) {
            const Response& response = list[k].rising ? *rise[line] : *fall[line];
            double t = time_ps - list[k].time;
            if (line == 0) {
                v += response.at(t) - response.final();
                level = list[k].rising;
            } else {
                v += response.at(t);
            }
        }
        if (line == 0) v += channel_.low_v + (level ? swing : 0.0);
    }
    return v;
}

void LaneWave::extend_to(long index) {
    long have = first_index_ + static_cast<long>(pad_.size());
    const long taps = static_cast<long>(impulse_.size());
    for (long i = have; i <= index; ++i) {
        double pad = pad_at(static_cast<double>(i) * step_ps_);
        double shaped = pad == last_pad_ ? shaped_.back() : receiver_.transfer(pad * 1e3 - vref_mv_);
        steady_ = (!shaped_.empty() && shaped == shaped_.back()) ? steady_ + 1 : 0;
        last_pad_ = pad;
        pad_.push_back(pad);
        shaped_.push_back(shaped);

        // A line that has been still for the whole response needs no sum; other points are
        // filtered when they are first asked for.
        output_.push_back(steady_ >= taps ? shaped : unfiltered);
    }

    // drop history, and the edges no grid point will need again
    long keep = static_cast<long>(history_ps_ / step_ps_) + static_cast<long>(impulse_.size());
    while (static_cast<long>(pad_.size()) > keep) {
        pad_.pop_front();
        shaped_.pop_front();
        output_.pop_front();
        ++first_index_;
    }
    for (int line = 0; line < 3; ++line) {
        while (active_[line] > 0) {
            transitions_[line].pop_front();
            --active_[line];
        }
    }
}

double LaneWave::pad_v(double time_ps) {
    long index = static_cast<long>(std::floor(time_ps / step_ps_));
    extend_to(index + 1);
    if (index < first_index_) throw meas::Error("a lane waveform was asked for a time it has forgotten");
    double fraction = time_ps / step_ps_ - static_cast<double>(index);
    size_t k = static_cast<size_t>(index - first_index_);
    return pad_[k] + (pad_[k + 1] - pad_[k]) * fraction;
}

double LaneWave::input_mv(double time_ps) {
    long index = static_cast<long>(std::floor(time_ps / step_ps_));
    extend_to(index + 1);
    if (index < first_index_) throw meas::Error("a lane waveform was asked for a time it has forgotten");
    double fraction = time_ps / step_ps_ - static_cast<double>(index);
    size_t k = static_cast<size_t>(index - first_index_);
    return filtered(k) + (filtered(k + 1) - filtered(k)) * fraction;
}

// receiver dynamics: the step response applied to each change of the transfer's output
// Before the first grid point kept, the input is taken as it was there.
double LaneWave::filtered(size_t k) {
    if (!std::isnan(output_[k])) return output_[k];
    double out = 0;
    long position = static_cast<long>(k);
    const long taps = static_cast<long>(impulse_.size());
    for (long j = 0; j < taps; ++j) out += impulse_[static_cast<size_t>(j)] * shaped_[static_cast<size_t>(std::max(0L, position - j))];
    output_[k] = out;
    return out;
}

}  // namespace model
