// Slice and logic harness
#pragma once

#include "Vtisdq_logic.h"
#include "verilated.h"

#include "parameters.hpp"
#include "slice.hpp"

#include <algorithm>
#include <cstdint>
#include <memory>
#include <vector>

namespace model {

// one slice and its logic, stepped a controller cycle at a time
class Harness {
public:
    explicit Harness(const model::Parameters& parameters)
        : context_(new VerilatedContext), top_(new Vtisdq_logic(context_.get())), slice_(parameters),
          period_(parameters.controller_period_ps) {
        top_->clk = 0;
        top_->rst_n = 0;
        top_->eval();
        for (int k = 0; k < 4; ++k) step();
        top_->rst_n = 1;
        top_->eval();
        step();
    }

    ~Harness() { top_->final(); }

    void step() {
        double middle = (cycle_ + 0.5) * period_;
        double end = (cycle_ + 1) * period_;

        // clk falls halfway, where cont may drop
        deliver(middle);
        top_->clk = 0;
        top_->eval();
        hand_cont(middle);

        deliver(end);
        top_->clk = 1;
        top_->eval();
        ++cycle_;

        // hand the new outputs to the slice at this edge
        model::Codes codes = codes_now();
        slice_.set_codes(codes);
        note_cont(end, codes.gate_cont);
        if (top_->read_command)
            slice_.command(end, top_->read_bursts, top_->read_bl32, static_cast<model::Pattern>(top_->read_pattern),
                           top_->read_seed);
        if (static_cast<bool>(top_->gate_en) != en_) {
            en_ = top_->gate_en;
            slice_.set_en(end, en_);
        }
        if (top_->detclk && !detclk_) top_->up = slice_.decide(end);
        detclk_ = top_->detclk;

        if (top_->data_valid) {
            std::vector<unsigned> word(lanes);
            for (int lane = 0; lane < lanes; ++lane) word[lane] = (top_->data[lane / 2] >> (16 * (lane % 2))) & 0xffff;
            received_.push_back(word);
        }
    }

    // Run the slice up to a clock edge and apply its demux edges in time order.
    // Edges of different demuxes go in together; an eval is made only before a demux changes
    // twice, because each demux feeds its own FIFO.
    void deliver(double end) {
        slice_.advance(end);
        model::DemuxEvent event;
        uint32_t pending = 0;
        while (slice_.next_event(end, event)) {
            uint32_t demux = 1u << (2 * event.lane + event.side);
            if (pending & demux) {
                top_->eval();
                pending = 0;
            }
            pending |= demux;
            unsigned bit = 1u << event.lane;
            unsigned shift = 4 * event.lane;
            if (event.side == 0) {
                top_->wclk_even = event.wclk ? (top_->wclk_even | bit) : (top_->wclk_even & ~bit);
                top_->q_even = (top_->q_even & ~(0xfu << shift)) | (static_cast<unsigned>(event.nibble) << shift);
            } else {
                top_->wclk_odd = event.wclk ? (top_->wclk_odd | bit) : (top_->wclk_odd & ~bit);
                top_->q_odd = (top_->q_odd & ~(0xfu << shift)) | (static_cast<unsigned>(event.nibble) << shift);
            }
        }
        if (pending) top_->eval();
    }

    // pass a cont change on the falling edge to the slice
    void hand_cont(double time) {
        if (static_cast<bool>(top_->gate_cont) == cont_) return;
        model::Codes codes = codes_now();
        slice_.set_codes(codes);
        note_cont(time, codes.gate_cont);
    }

    void note_cont(double time, bool cont) {
        if (cont_ && !cont) cont_drops_.push_back(time);
        cont_ = cont;
    }

    model::Codes codes_now() const {
        model::Codes codes;
        codes.gate_fine = top_->gate_fine;
        codes.gate_bl32 = top_->gate_bl32;
        codes.gate_cont = top_->gate_cont;
        codes.dcc = top_->dcc;
        codes.dly = 64 * top_->dly_coarse + top_->dly_fine;
        for (int lane = 0; lane < lanes; ++lane) {
            codes.dsk[lane] = static_cast<int>((top_->dsk >> (6 * lane)) & 63);
            codes.trim_even[lane] = static_cast<int>((top_->trim_even >> (6 * lane)) & 63);
            codes.trim_odd[lane] = static_cast<int>((top_->trim_odd >> (6 * lane)) & 63);
        }
        codes.cal = top_->cal != 0;
        codes.chop = top_->chop;
        return codes;
    }

    void write(int address, int value) {
        top_->reg_address = address;
        top_->reg_write_data = value;
        top_->reg_write = 1;
        step();
        top_->reg_write = 0;
    }

    int read(int address) {
        top_->reg_address = address;
        step();
        return top_->reg_read_data;
    }

    // Issue one controller read and wait until the logic can take another.
    void host_read(int bursts, bool bl32, int seed, int gap) {
        while (!top_->host_ready) step();
        top_->host_read = 1;
        top_->host_bursts = bursts;
        top_->host_bl32 = bl32;
        top_->host_seed = seed;
        step();
        top_->host_read = 0;
        for (int k = 0; k < gap; ++k) step();
    }

    void drain() {
        for (int k = 0; k < 4 || !top_->host_ready; ++k) step();
        for (int k = 0; k < 8; ++k) step();
    }

    Vtisdq_logic& top() { return *top_; }
    model::Slice& slice() { return slice_; }
    long cycle() const { return cycle_; }
    std::vector<std::vector<unsigned>>& received() { return received_; }
    const std::vector<double>& cont_drops() const { return cont_drops_; }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vtisdq_logic> top_;
    model::Slice slice_;
    double period_;
    long cycle_ = 0;
    bool en_ = false;
    bool detclk_ = false;
    bool cont_ = false;
    std::vector<double> cont_drops_;
    std::vector<std::vector<unsigned>> received_;
};

}  // namespace model
