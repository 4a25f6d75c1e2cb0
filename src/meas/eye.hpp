// Eye of a differential signal
#pragma once

#include "waveform.hpp"

#include <string>
#include <vector>

namespace meas {

struct EyeOptions {
    double ui = 0;
    long phase_steps = 64;
    Window window;  // the UI grid starts at window.from, or at the first sample
};

struct Eye {
    double height_v = 0;  // opening at the best phase
    double width_ui = 0;  // span around the best phase where the opening stays above zero
    double phase_ui = 0;  // best phase from the grid origin, 0 to 1
    double origin_s = 0;
    long uis = 0;
    std::vector<int> bits;        // the decision of every UI at the best phase
    std::vector<double> opening;  // opening against phase, best phase - 1 UI to + 1 UI
};

// Bit classes of each UI are taken from the sign at the sampling phase, so
// every UI is compared only with UIs of the opposite decision. A known-bits
// mode can hand its own classes to eye_opening.
Eye measure_eye(const Waveform& diff, const EyeOptions& options);

// Smallest level of the UIs marked 1 minus largest level of the UIs marked 0,
// at one phase (in UI from the grid origin; it may leave 0 to 1).
double eye_opening(const Waveform& diff, const EyeOptions& options, double origin, const std::vector<int>& bits,
                   double phase);

// Folded traces, one block of samples per UI, two UIs wide around the best phase.
void write_eye_traces(const std::string& path, const Waveform& diff, const EyeOptions& options, const Eye& eye);

}  // namespace meas
