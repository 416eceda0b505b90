#pragma once

#include <array>
#include <cstdint>
#include <string>
#include <vector>

#include "link.h"

// the model's own assumptions, each from a fixed seed
struct Assumptions {
    uint64_t seed = 1;
    uint64_t skew_seed = 1;
    uint64_t phase_seed = 1;
    double jitter_rms_ps = 3.0;
    int skew_spread_ui = 31;
    double skew_fraction_ps = 15.0;
    double clock_skew_ps = 0;
    double clock_set_mv = 0;     // 0 for the parameter file's thresholds
    double clock_reset_mv = 0;
};

LinkOptions link_options(const Assumptions &assumptions, double ui_ps);
void print_assumptions(const Assumptions &assumptions, const LinkOptions &options, double ui_ps);

struct Training {
    int status = 0;             // pl_train's return
    uint32_t status_word = 0;   // raw rx status
    int code = -1;
    std::array<int, lanes> slips{};
    uint32_t dead_mask = 0;         // physical bits
    int repair = repair_none;
    bool repair_undone = false;
    int run_without_repair = 0;     // codes
    int run_with_repair = 0;
    uint32_t skew_mask = 0;
    uint32_t dead_read = 0;         // every bit seen set in a read of the dead register
    uint32_t statuses_seen = 0;     // every status bit seen set in a status read
    uint64_t register_clocks = 0;   // rx_top's training-time register
    uint64_t model_clocks = 0;      // logic clocks the model counted over the same span
    uint64_t model_slack = 0;       // clocks the model's count may exceed the register by
    bool counted = false;
    std::string problem;            // empty when training finished cleanly
};

struct pl_config;

// runs pl_train through the link's two apb ports, with the default configuration unless one is given
Training train(Link &link, const pl_config *config = nullptr);

// every apb access of the last train or recentre call, for the cases that check the firmware's order
struct Access {
    int port;
    bool write;
    uint32_t address, value;
    uint64_t clocks;
};
const std::vector<Access> &last_accesses();

struct Recentring {
    int status = 0;             // pl_recentre's return
    uint32_t status_word = 0;
    int start_code = -1, code = -1;
    int left = -1, right = -1;
    bool estimated = false;
    uint64_t clocks = 0;        // rx_top's count from the command to its end
    uint64_t model_clocks = 0;  // logic clocks the model counted from the command to the status read after it
};

Recentring recentre(Link &link, const pl_config *config = nullptr);

bool trained_ok(int status);

std::string status_text(uint32_t status_word);
