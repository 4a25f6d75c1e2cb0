// Link model of the DQ path
#pragma once

#include "meas/waveform.hpp"

#include <deque>
#include <string>
#include <vector>

namespace model {

// Response to one edge launched at time 0, sampled every step_ps. It is 0 before 0 and holds
// its last value beyond the table.
struct Response {
    double step_ps = 1;
    std::vector<double> value;

    double at(double time_ps) const {
        if (value.empty() || time_ps < 0) return 0.0;
        double position = time_ps / step_ps;
        size_t k = static_cast<size_t>(position);
        if (k + 1 >= value.size()) return value.back();
        return value[k] + (value[k + 1] - value[k]) * (position - static_cast<double>(k));
    }
    double final() const { return value.empty() ? 0.0 : value.back(); }
};

// Far-pad responses of one channel mode with drivers, pads and termination. The neighbour
// responses are those of the victim to one neighbour's edge.
struct Channel {
    double low_v = 0;
    double high_v = 0;
    double pad_delay_ps = 0;  // launch to the own rise's 50 % point at the far pad
    Response own_rise, own_fall, neighbour_rise, neighbour_fall;
};

// Launch times of the edges in a channel run, in ps: the victim rises and falls, then one
// neighbour rises and the other falls. Each window ends where the next edge is launched.
struct ChannelEvents {
    double own_rise = 0;
    double own_fall = 0;
    double neighbour_rise = 0;
    double neighbour_fall = 0;
    double neighbour_window = 0;
};

// Cut the victim's far-pad waveform into step responses on a step_ps grid. The own responses
// are scaled to end exactly at plus and minus the DC swing, so that a long run of bits does
// not drift, and the neighbour responses are cut to zero at the end of their window.
Channel extract_channel(const meas::Waveform& victim, const ChannelEvents& events, double step_ps);

// Receiver: the static transfer of rxamp at the mode's common mode, taken with both samplers
// clocked on its outputs, followed by its normalised step response.
struct Receiver {
    std::vector<double> input_mv;   // pad minus vref, rising
    std::vector<double> output_mv;  // outp minus outn
    Response step;                  // 0 to 1

    double transfer(double input) const;
    double half_delay_ps() const;
};

// Ramp and step of a receiver run, in ps. The input ramps up from ramp_start to ramp_top and
// back down to ramp_end, and steps at step_time.
struct ReceiverEvents {
    double ramp_start = 0;
    double ramp_top = 0;
    double ramp_end = 0;
    double step_time = 0;
    double step_window = 0;
    double clock_period = 0;
};

// Transfer at `points` input levels: the output averaged over one clock period where the input
// passes the level on the way up and on the way down, and the mean of the two, so that the
// output's lag drops out. The step response is the output from the time the input passes the
// middle of its step, less its level before, over the change to the end of the window.
Receiver extract_receiver(const meas::Waveform& input, const meas::Waveform& output, const ReceiverEvents& events,
                          int points, double step_ps);

// Sampler input of one lane on a fine grid: the far-pad voltage from its own bits and its two
// neighbours' bits, through the receiver's transfer and step response. Every line idles low
// between its bursts.
class LaneWave {
public:
    LaneWave(const Channel& channel, const Receiver& receiver, double vref_v, double ui_ps, int grid_per_ui);

    // Bits launched at start + k UI; line 0 is the lane itself, 1 and 2 its neighbours. A burst
    // must start after the line's last one ends. The edge at bit boundary k, where k = bits.size()
    // is the return to idle, moves by shift_ps[k] when shifts are given.
    void add_bits(int line, double start_ps, const std::vector<int>& bits, const std::vector<double>& shift_ps = {});

    // Far-pad voltage in V and sampler input in mV. The grid is computed on from the last time
    // asked for, so ask only once the bits up to that time have been added.
    double pad_v(double time_ps);
    double input_mv(double time_ps);

    // Keep at least this much history behind the latest time asked for.
    void set_history(double history_ps) { history_ps_ = history_ps; }

private:
    struct Transition {
        double time;
        bool rising;
    };
    double pad_at(double time_ps);
    double filtered(size_t k);
    void extend_to(long index);

    const Channel& channel_;
    const Receiver& receiver_;
    double vref_mv_;
    double ui_ps_;
    double step_ps_;
    double history_ps_ = 20000;
    std::vector<double> impulse_;

    std::deque<Transition> transitions_[3];
    double line_end_[3] = {-1e18, -1e18, -1e18};
    size_t active_[3] = {0, 0, 0};
    bool level_ = false;

    // grid from first_index_, with the receiver's input transfer and its filtered output
    long first_index_ = 0;
    std::deque<double> pad_;
    std::deque<double> shaped_;
    std::deque<double> output_;
    double last_pad_ = -1e9;
    long steady_ = 0;
};

}  // namespace model
