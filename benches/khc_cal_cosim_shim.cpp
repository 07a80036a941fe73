// khc_cal_cosim shim -- d_cosim's interface to the Verilator model

#include <cstdint>
#include <memory>

#include "verilated.h"
#include "Vkhc_cal_cosim.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace {

constexpr unsigned input_count = 4;    // din[3:0], d_in[0] is din[3]
constexpr unsigned output_count = 13;  // dout[12:0], d_out[0] is dout[12]

struct Model {
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vkhc_cal_cosim> top;
    uint32_t reported = 0;  // output word last passed to d_cosim
    int steps = 0;
};

void report(co_info *info, unsigned index, unsigned bit, Digital_Strength_t strength)
{
    Digital_t value = {bit ? ONE : ZERO, strength};
    (*info->out_fn)(info, index, &value);
}

void take_input(co_info *info, unsigned index, Digital_t *value)
{
    // Verilator is two-state: an unknown input keeps the last value
    if (index >= input_count || value->state == UNKNOWN)
        return;
    auto *model = static_cast<Model *>(info->handle);
    const uint8_t mask = 1u << (input_count - 1 - index);
    if (value->state == ONE)
        model->top->din |= mask;
    else
        model->top->din &= static_cast<uint8_t>(~mask);
}

void step(co_info *info)
{
    auto *model = static_cast<Model *>(info->handle);
    model->top->eval();
    const uint32_t word = model->top->dout;

    // Report every line at the first two steps, first as high impedance and
    // then as strong. d_cosim compares each report with its output memory,
    // which it never initialises: a first change that happened to match
    // the stale value there was dropped, and the line kept its old level for
    // good. Two reports that always differ fill that memory with the lines'
    // own values, and the dac_bridge reads the state only, so the lines do
    // not move.
    if (model->steps < 2) {
        const auto strength = model->steps == 0 ? HI_IMPEDANCE : STRONG;
        for (unsigned index = 0; index < output_count; ++index)
            report(info, index, (word >> (output_count - 1 - index)) & 1u, strength);
        ++model->steps;
        model->reported = word;
        return;
    }

    // Report the lines that changed
    const uint32_t changed = word ^ model->reported;
    for (unsigned index = 0; index < output_count; ++index) {
        const unsigned shift = output_count - 1 - index;
        if ((changed >> shift) & 1u)
            report(info, index, (word >> shift) & 1u, STRONG);
    }
    model->reported = word;
}

void cleanup(co_info *info)
{
    delete static_cast<Model *>(info->handle);
    info->handle = nullptr;
}

}  // namespace

extern "C" void Cosim_setup(co_info *info)
{
    // Keep the context for the model's whole life: the model holds a pointer to it
    auto *model = new Model;
    model->context = std::make_unique<VerilatedContext>();
    model->top = std::make_unique<Vkhc_cal_cosim>(model->context.get());

    // Start in the reset state, as the flops are with RST_N held low from
    // power-up. The model acts on edges only, and RST_N low from the start
    // is no edge, so raise RST_N, clock the synchroniser twice with BIAS_OK
    // low, then drop RST_N; din = {clk, rst_n, bias_ok, cmp}.
    auto &top = *model->top;
    top.din = 0x4;
    top.eval();
    for (int k = 0; k < 2; ++k) {
        top.din = 0xc;
        top.eval();
        top.din = 0x4;
        top.eval();
    }
    top.din = 0x0;
    top.eval();

    info->handle = model;
    info->in_count = input_count;
    info->out_count = output_count;
    info->inout_count = 0;
    info->step = step;
    info->in_fn = take_input;
    info->cleanup = cleanup;

    // A model without delays moves only on input, so it steps after each one
    info->method = After_input;
}
