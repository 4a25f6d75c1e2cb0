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

}  // namespace meas
