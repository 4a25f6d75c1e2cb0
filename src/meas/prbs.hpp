// PRBS7 generator
#pragma once

#include <vector>

namespace meas {

// x^7 + x^6 + 1: every new bit is the XOR of the bits 7 and 6 places before
// it. The seed holds the last seven bits, oldest in bit 6, and the output
// starts with the first new bit.
class Prbs7 {
public:
    explicit Prbs7(unsigned seed);
    int next();
    unsigned state() const { return state_; }
    std::vector<int> take(long count);

private:
    unsigned state_;
};

// PRBS7 seed of one line of a byte read, in 1 to 127 (a read seed of 0 reads as 127). Lines 0
// to 7 are the lanes, at 16 seed steps apart, and lines -1 and 8 the outer lines beside lanes 0
// and 7.
unsigned line_seed(unsigned read_seed, int line);

}  // namespace meas
