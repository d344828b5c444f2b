#pragma once

#include <memory>

namespace comring {

// the controller's outputs as the analog blocks see them
struct Codes {
    bool en = false;
    bool preset = false;
    bool presethi = false;
    bool sync = true;
    bool gate = false;
    int band = 0;
    int trim = 0;
    int nsel = 3;
    int offset = 0;
};

struct ControllerInputs {
    int count = 0;
    bool refleads = false;
    bool divleads = false;
};

// register indices
enum Register { ctrl = 0, band_register = 1, trim_register = 2, offset_register = 3, status = 4, count_vmid = 5,
                count_vhi = 6, reserved = 7 };

enum ControllerState { state_off = 0, state_start, state_band, state_trim, state_close, state_lockwait, state_locked,
             state_lost, state_calfail };

// comring_ctrl as Verilated, clocked by the loop model at reference and divider edges
class Controller {
public:
    Controller();
    ~Controller();
    Controller(const Controller&) = delete;
    Controller& operator=(const Controller&) = delete;

    void set_reset(bool asserted);
    void clock_reference(const ControllerInputs& inputs);
    void clock_divider();
    Codes codes() const;

    // one APB transfer, carried over the next reference edges
    void request(bool write, int index, unsigned data);
    bool busy() const { return phase != Phase::idle; }
    unsigned read_data() const { return last_data; }
    bool error() const { return last_error; }

private:
    enum class Phase { idle, setup, access };

    struct Model;
    std::unique_ptr<Model> model;
    Phase phase = Phase::idle;
    bool write = false;
    int index = 0;
    unsigned data = 0;
    unsigned last_data = 0;
    bool last_error = false;
};

}
