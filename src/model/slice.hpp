// Behavioural slice at byte width
#pragma once

#include "link.hpp"
#include "parameters.hpp"

#include <array>
#include <cstdint>
#include <deque>
#include <queue>
#include <vector>

namespace model {

// Codes and levels that the logic drives into the slice.
struct Codes {
    int gate_fine = 0;
    bool gate_bl32 = false;
    bool gate_cont = false;
    int dcc = 64;
    int dly = 256;
    std::array<int, lanes> dsk{};
    std::array<int, lanes> trim_even{};
    std::array<int, lanes> trim_odd{};
    bool cal = false;
    bool chop = false;
};

enum class Pattern { gating = 0, mark = 1, prbs = 2 };

// The data words a read asks the DRAM for, as the logic expects them. PRBS7 lines take their
// seeds from meas::line_seed, so lane -1 and lane 8 give the outer lines.
std::vector<int> read_bits(Pattern pattern, int seed, int bits, int lane);

// Draw number index of one stream from a standard normal distribution. A draw depends on the
// seed, the stream and the index alone, not on the order of the draws.
double gaussian(unsigned seed, unsigned stream, long index);

// A read the DRAM has sent, with the times of its strobe at rxdqs.
struct Read {
    double command = 0;
    double start = 0;  // static preamble
    double end = 0;    // end of the static low after the postamble
    int bursts = 1;
    bool bl32 = false;
    Pattern pattern = Pattern::prbs;
    int seed = 1;
    int data_periods() const { return bursts * (bl32 ? 16 : 8); }
};

// A wclk edge of one demux, with the nibble on q after it.
struct DemuxEvent {
    double time = 0;
    int lane = 0;
    int side = 0;  // 0 even (CK), 1 odd (CKB)
    bool wclk = false;
    int nibble = 0;
    bool operator>(const DemuxEvent& other) const { return time > other.time; }
};

struct Decision {
    double time = 0;
    bool chop = false;
    bool up = false;
    double toggling_ps = 0;  // how long lane 0's CK has toggled without a gap before it
};

struct Opening {
    double time = 0;
    double enabled = 0;  // en rise that armed the gate
    int read = -1;  // read whose static preamble holds the opening, or -1
    double into_preamble_ps = 0;
    bool by_count = false;  // the gate closed itself before en fell
    int falls = 0;          // falling edges counted
    std::vector<double> readings;  // times at which the gate read cont
};

class Slice {
public:
    explicit Slice(const Parameters& parameters);

    // The lane waves of the link model refer to this slice's channel and receiver, so a slice is
    // never copied.
    Slice(const Slice&) = delete;
    Slice& operator=(const Slice&) = delete;

    // inputs at a controller clock edge
    void set_codes(const Codes& codes) { codes_ = codes; }
    void set_en(double time, bool en);
    void command(double time, int bursts, bool bl32, Pattern pattern, int seed);
    bool decide(double time);

    // run every strobe edge before end, and hand out the demux edges before end
    void advance(double end);
    bool next_event(double before, DemuxEvent& event);

    // records for the bench
    const std::vector<Read>& reads() const { return reads_; }
    const std::vector<Decision>& decisions() const { return decisions_; }
    const std::vector<Opening>& openings() const { return openings_; }
    int overlapping_reads() const { return overlapping_reads_; }

    // CK duty at the sampler pins for a dcc code, in %
    double ck_duty_pct(int dcc) const;

    // Sampling margins of one lane at the given codes, both samplers together, over 254 PRBS7 bits:
    // the earliest and latest shift of its CK that still reads every bit.
    struct Margin {
        double early_ps = 0;
        double late_ps = 0;
        bool open = false;
    };
    Margin margin(int lane, const Codes& codes) const;

    const Parameters& parameters() const { return p_; }

    // link model: DQ through the measured channel and receiver instead of the first-order edge
    void attach_link(const Channel& channel, const Receiver& receiver, double vref_v);
    bool linked() const { return !link_.empty(); }
    void set_history(double history_ps);

    // sampler input of a lane in mV, and the clock edge times of every sampler while recording
    double input_mv(int lane, double time);
    void record(bool on) { recording_ = on; }
    std::vector<double>& sampling_edges(int lane, int side) { return sampling_edges_[lane][side]; }

private:
    struct Segment {
        double start;
        double level;  // at start
        double target;
    };
    struct Edge {
        double time;
        int lane;
        int kind;  // 0 CK rise, 1 CK fall, 2 run rise, 3 run fall
        bool operator>(const Edge& other) const { return time > other.time; }
    };
    struct Demux {
        bool running = false;
        int edges = 0;
        int shift = 0;  // last four samples, newest in bit 3
        int q = 0;
        bool wclk = false;
    };

    bool next_transition(double end, double& time, bool& level);
    void strobe_edge(double time, bool rising);
    void open_gate(double time);
    double ck_shift(int lane, bool rising) const;
    static void append(std::deque<Segment>& wave, double time, double target, double tau);
    static double level_at(const std::deque<Segment>& wave, double time, double tau, size_t& hint);
    void append_bits(int lane, double start, const std::vector<int>& bits);
    double jitter(int lane, long bit) const;
    bool sample(int lane, int side, double time);
    void link_bits(double data_start, Pattern pattern, int seed, int bits);
    void filter_to(double time);

    Parameters p_;
    Codes codes_;
    double duty_rx_;

    // rxdqs output
    std::vector<Read> reads_;
    size_t read_index_ = 0;
    double cursor_ = 0;
    bool level_ = false;
    bool pending_ = false;
    double pending_time_ = 0;
    uint64_t chatter_state_;

    // gate
    bool en_ = false;
    bool armed_ = false;
    double armed_time_ = 0;
    double enabled_time_ = 0;
    bool open_ = false;
    bool shut_ = false;
    bool gate_bl32_ = false;
    int falls_ = 0;
    int limit_ = 0;

    // strobe and demuxes
    std::priority_queue<Edge, std::vector<Edge>, std::greater<Edge>> edges_;
    std::array<std::array<Demux, 2>, lanes> demux_{};
    std::priority_queue<DemuxEvent, std::vector<DemuxEvent>, std::greater<DemuxEvent>> events_;

    // DQ at the sampler inputs
    std::array<std::deque<Segment>, lanes> dq_;
    std::array<long, lanes> bit_count_{};
    mutable std::array<size_t, lanes> hint_{};

    // detector on lane 0
    double filter1_ = 0;
    double filter2_ = 0;
    double filter_time_ = 0;
    bool ck0_ = false;
    double last_ck0_edge_ = -1e9;
    double toggling_since_ = 0;

    // link model
    Channel channel_;
    Receiver receiver_;
    std::vector<LaneWave> link_;
    std::array<long, lanes + 2> line_edges_{};
    long strobe_edges_ = 0;
    std::array<std::array<long, 2>, lanes> sampler_decisions_{};
    bool recording_ = false;
    std::array<std::array<std::vector<double>, 2>, lanes> sampling_edges_;

    std::vector<Decision> decisions_;
    std::vector<Opening> openings_;
    int overlapping_reads_ = 0;
};

}  // namespace model
