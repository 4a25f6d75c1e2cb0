// PWL stimulus for ngspice
#pragma once

#include "bits.hpp"

#include <string>
#include <utility>
#include <vector>

namespace meas {

// Two-level PWL waveform whose edges are linear ramps centred on the edge
// time, so the mid-level crossing falls exactly on it.
class Pwl {
public:
    Pwl(int initial, double rise);
    void set(double time, int state);
    int state() const { return state_; }
    const std::vector<std::pair<double, int>>& points() const { return points_; }

private:
    double rise_;
    int state_;
    std::vector<std::pair<double, int>> points_;
};

struct Levels {
    std::string low = "0";
    std::string high = "0.7";
};

struct SourceNames {
    std::string name;
    std::string plus;
    std::string minus = "0";
};

// Check a level given as a number or as a {parameter expression}.
std::string level_token(const std::string& text, const std::string& what);

// A complete voltage source with + continuation lines.
std::string source_text(const SourceNames& names, const Pwl& pwl, const Levels& levels);

// Bit i holds from delay + i ui to delay + (i + 1) ui; the line sits at bit 0
// before the delay.
Pwl bits_pwl(const Bits& bits, double ui, double rise, double delay);

struct BurstTiming {
    double period = 0;
    double rise = 0;
    double duty_pct = 50;
    long static_periods = 4;
    long toggle_periods = 4;
    long data_periods = 8;
    long post_periods = 4;
    long tail_periods = 2;
    double delay = 0;
    long bursts = 1;
    double gap = 0;

    double length() const;              // one burst, enable high
    double start(long burst) const;     // static preamble start
    double data_start(long burst) const;
};

void check_timing(const BurstTiming& timing);

struct Strobe {
    Pwl true_line;
    Pwl complement;
    Pwl enable;
};

Strobe strobe_pwl(const BurstTiming& timing);

struct DataBurst {
    Pwl data;
    Pwl enable;
    std::vector<Bits> sent;  // data bits of each burst
};

// Data bit 0 of each burst starts on the first data period's rising strobe
// edge. A single seed runs on from burst to burst, a list gives each burst
// its own seed.
// One seed runs on across the bursts, after skip bits are dropped; a seed for
// each burst restarts the sequence every burst.
DataBurst burst_pwl(const BurstTiming& timing, const std::vector<unsigned>& seeds, int idle, long skip = 0);

// Fewest times any of the 127 positions of the PRBS7 period is sent, and how
// many positions are sent at all, for the bits that follow a seed.
struct Coverage {
    long positions = 0;
    long least_sends = 0;
};
Coverage prbs7_coverage(unsigned seed, long skip, long count);

}  // namespace meas
