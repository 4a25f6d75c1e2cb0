// PRBS7 tests
#include "check.hpp"

#include "meas/bits.hpp"
#include "meas/error.hpp"
#include "meas/prbs.hpp"

TEST(prbs7_first_bits) {
    EXPECT(meas::bits_text(meas::Prbs7(0x7f).take(16)) == "0000001000001100");
    EXPECT(meas::bits_text(meas::Prbs7(0x01).take(8)) == "00000110");
}

TEST(prbs7_period_is_127) {
    for (unsigned seed : {0x01u, 0x35u, 0x7fu}) {
        auto bits = meas::Prbs7(seed).take(400);
        for (size_t k = 0; k + 127 < bits.size(); ++k) EXPECT(bits[k] == bits[k + 127]);

        // No shorter period, and 64 ones against 63 zeros
        for (size_t shift = 1; shift < 127; ++shift) {
            bool same = true;
            for (size_t k = 0; k < 127 && same; ++k) same = bits[k] == bits[k + shift];
            EXPECT(!same);
        }
        int ones = 0;
        for (size_t k = 0; k < 127; ++k) ones += bits[k];
        EXPECT(ones == 64);
    }
}

TEST(prbs7_refuses_a_zero_seed) {
    EXPECT_ERROR(meas::Prbs7(0));
    EXPECT_ERROR(meas::Prbs7(128));
}
