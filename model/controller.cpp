#include "controller.hpp"

#include "Vcomring_ctrl.h"
#include "verilated.h"

namespace comring {

struct Controller::Model {
    VerilatedContext context;
    Vcomring_ctrl top{&context};
};

Controller::Controller() : model(std::make_unique<Model>())
{
    auto& top = model->top;
    top.refclk = 0;
    top.rst_n = 0;
    top.div = 0;
    top.count = 0;
    top.refleads = 0;
    top.divleads = 0;
    top.psel = 0;
    top.penable = 0;
    top.pwrite = 0;
    top.paddr = 0;
    top.pwdata = 0;
    top.eval();
}

Controller::~Controller() { model->top.final(); }

void Controller::set_reset(bool asserted)
{
    model->top.rst_n = !asserted;
    model->top.eval();
    if (asserted)
        phase = Phase::idle;
}

void Controller::clock_reference(const ControllerInputs& inputs)
{
    auto& top = model->top;
    top.count = inputs.count & 511;
    top.refleads = inputs.refleads;
    top.divleads = inputs.divleads;

    top.psel = phase != Phase::idle;
    top.penable = phase == Phase::access;
    top.pwrite = write;
    top.paddr = index;
    top.pwdata = data;
    top.refclk = 0;
    top.eval();

    // the master samples pready, prdata and pslverr at the edge that ends the access phase
    bool finished = phase == Phase::access && top.pready;
    if (finished) {
        last_data = top.prdata;
        last_error = top.pslverr;
    }

    top.refclk = 1;
    top.eval();

    if (phase == Phase::setup)
        phase = Phase::access;
    else if (finished)
        phase = Phase::idle;
    if (phase == Phase::idle) {
        top.psel = 0;
        top.penable = 0;
        top.eval();
    }
}

void Controller::clock_divider()
{
    auto& top = model->top;
    top.div = 1;
    top.eval();
    top.div = 0;
    top.eval();
}

Codes Controller::codes() const
{
    const auto& top = model->top;
    Codes codes;
    codes.en = top.en;
    codes.preset = top.preset;
    codes.presethi = top.presethi;
    codes.sync = top.sync;
    codes.gate = top.gate;
    codes.band = top.band;
    codes.trim = top.trim;
    codes.nsel = top.nsel;
    codes.offset = top.offset;
    return codes;
}

void Controller::request(bool write, int index, unsigned data)
{
    this->write = write;
    this->index = index;
    this->data = data;
    phase = Phase::setup;
}

}
