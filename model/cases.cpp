#include "cases.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <map>
#include <set>
#include <stdexcept>

#include "flow.h"
#include "link.h"
#include "parameters.h"
#include "pulselane.h"
#include "training.h"

namespace {

constexpr uint64_t training_limit = 50000;

struct CaseFailure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void require(bool condition, const std::string &reason)
{
    if (!condition)
        throw CaseFailure(reason);
}

struct Setup {
    Parameters parameters;
    Assumptions assumptions;
    double sigma;
};

// a training that must succeed, with every bit outside dead_expected trained and the traffic
// out of rx_top aligned across bits
Training trained(Link &link, const Setup &setup, uint32_t dead_expected, const pl_config *config = nullptr,
                 TrafficResult *traffic_out = nullptr)
{
    Training training = train(link, config);
    require(training.problem.empty(), training.problem + ", status " + status_text(training.status_word));
    require(training.dead_mask == dead_expected,
            "dead bits " + std::to_string(training.dead_mask) + ", expected " + std::to_string(dead_expected));
    require(training.counted, "the model saw no sweep command and status read");
    require(training.register_clocks <= training.model_clocks &&
                training.model_clocks <= training.register_clocks + training.model_slack,
            "training-time register reads " + std::to_string(training.register_clocks) + " clocks, the model counted " +
                std::to_string(training.model_clocks));
    require(training.register_clocks <= training_limit,
            "training took " + std::to_string(training.register_clocks) + " word clocks");
    require(link.applied_code() == training.code, "applied code " + std::to_string(link.applied_code()) +
                                                      " is not the trained code " + std::to_string(training.code));
    uint32_t live = 0xFFFF & ~dead_expected;
    TrafficResult traffic = run_traffic(link, live, setup.sigma, setup.parameters.aperture_width_ps);
    require(traffic.check.passed, "traffic: " + traffic.check.problem);
    const BitMargin &worst = traffic.margins.bits[traffic.margins.worst];
    std::printf("  code %d, slip of bit 0 %d, %llu training clocks, %llu traffic bits without error, margin %.3f UI "
                "(envelope of the bits), narrowest bit %d on its own %.3f UI\n",
                training.code, training.slips[0], (unsigned long long)training.register_clocks,
                (unsigned long long)traffic.check.bits_compared, traffic.margins.common.margin_ps / setup.parameters.ui_ps,
                worst.bit, worst.margin_ps / setup.parameters.ui_ps);
    if (traffic_out)
        *traffic_out = traffic;
    return training;
}

void case_normal(const Setup &setup)
{
    Link link(setup.parameters, link_options(setup.assumptions, setup.parameters.ui_ps));
    trained(link, setup, 0);
}

void case_two_dies(const Setup &setup)
{
    // firmware switches the tx pattern, and nothing else reaches the tx
    {
        Link link(setup.parameters, link_options(setup.assumptions, setup.parameters.ui_ps));
        std::vector<uint32_t> patterns;
        link.write_filter = [&patterns](int port, uint32_t address, uint32_t value) {
            if (port == PL_PORT_TX && address == PL_TX_PATTERN)
                patterns.push_back(value & PL_PATTERN_MASK);
            return true;
        };
        trained(link, setup, 0);
        std::vector<uint32_t> expected = {PL_PATTERN_PRBS7, PL_PATTERN_ALIGNMENT, PL_PATTERN_PRBS7,
                                          PL_PATTERN_TRAFFIC};
        require(patterns == expected, "firmware wrote " + std::to_string(patterns.size()) +
                                          " tx patterns, not PRBS7, alignment, PRBS7 and traffic");
        require((link.read(PL_PORT_TX, PL_TX_PATTERN) & PL_PATTERN_MASK) == PL_PATTERN_TRAFFIC,
                "tx pattern register does not read traffic");
    }

    // a tx whose lines stay on PRBS7, whatever its pattern register says, ends the slip
    // search on its time-out
    LinkOptions options = link_options(setup.assumptions, setup.parameters.ui_ps);
    options.tx_held_prbs7 = true;
    Link link(setup.parameters, options);
    Training training = train(link);
    uint32_t status = link.read(PL_PORT_RX, PL_RX_STATUS);
    std::printf("  tx held on PRBS7: pl_train returned %s, status %s\n",
                pl_status_name(pl_status(training.status)), status_text(status).c_str());
    require(training.status == PL_ERROR_SLIP_TIMEOUT,
            std::string("pl_train returned ") + pl_status_name(pl_status(training.status)) + ", not a slip time-out");
    require(status & PL_STATUS_TIMEOUT, "status shows no time-out");
    require(!(status & PL_STATUS_DONE), "status shows done after a slip search that never saw a marker");
    uint32_t dead = link.read(PL_PORT_RX, PL_RX_DEAD) & PL_DEAD_MASK;
    std::printf("  dead register after the slip time-out 0x%04x\n", dead);
    require(dead == PL_DEAD_MASK, "the slip time-out left live bits without a marker unflagged");
    std::printf("dead_lane_flag = 1\n");
}

void case_slip_window(const Setup &setup)
{
    // the sixteen positions of the 16-UI logic frame against the data: four divider start
    // phases (2 UI apart) with the data moved by 0, 1, 8 and 9 UI
    pl_config config;
    pl_default_config(&config);
    config.window = 64;
    std::set<int> positions;
    for (int position = 0; position < 16; ++position) {
        LinkOptions options = link_options(setup.assumptions, setup.parameters.ui_ps);
        options.divider_phase = position % 4;
        int shift = (position / 4) % 2 + 8 * (position / 8);
        for (double &skew : options.skew_ps)
            skew += shift * setup.parameters.ui_ps;
        std::printf("  divider phase %d, data moved %d UI\n", options.divider_phase, shift);
        Link link(setup.parameters, options);
        Training training = trained(link, setup, 0, &config);
        positions.insert(training.slips[0] % 16);
    }
    // bit 0's slip modulo the frame shows where the frame fell against the data
    require(positions.size() == 16, "the runs covered " + std::to_string(positions.size()) +
                                        " of the sixteen frame positions");
}

void case_eye_position(const Setup &setup)
{
    // every data bit moved against the clock in tenths of a UI, so the eye falls at every
    // place in the code range, cut at either end or seen twice; the trained decision must
    // keep a quarter of its eye on either side
    pl_config config;
    pl_default_config(&config);
    config.window = 64;
    int estimated = 0;
    for (int step = 0; step < 10; ++step) {
        double shift = step * setup.parameters.ui_ps / 10;
        LinkOptions options = link_options(setup.assumptions, setup.parameters.ui_ps);
        for (double &skew : options.skew_ps)
            skew += shift;
        std::printf("  data moved %.0f ps\n", shift);
        Link link(setup.parameters, options);
        TrafficResult traffic;
        Training training = trained(link, setup, 0, &config, &traffic);
        estimated += (training.status_word & PL_STATUS_ESTIMATED) != 0;
        for (const BitMargin &bit : traffic.margins.bits)
            require(-bit.left_ps >= bit.width_ps / 4 && bit.right_ps >= bit.width_ps / 4,
                    "bit " + std::to_string(bit.bit) + " decides " + std::to_string(-bit.left_ps) + " ps and " +
                        std::to_string(bit.right_ps) + " ps from the walls of its eye, data moved " +
                        std::to_string(shift) + " ps");
        const BitMargin &worst = traffic.margins.bits[traffic.margins.worst];
        std::printf("  walls of bit %d at %.1f and %.1f ps, %s\n", worst.bit, worst.left_ps, worst.right_ps,
                    training.status_word & PL_STATUS_ESTIMATED ? "estimated centre" : "bounded run");
    }
    std::printf("  %d of 10 positions trained on an estimated centre\n", estimated);
}

void case_settle(const Setup &setup)
{
    LinkOptions options = link_options(setup.assumptions, setup.parameters.ui_ps);
    int fresh;
    {
        Link link(setup.parameters, options);
        fresh = trained(link, setup, 0).code;
    }

    // the same link parked at code 63 before training
    Link link(setup.parameters, options);
    link.run_word_clocks(64);
    link.write(PL_PORT_RX, PL_RX_MANUAL_CODE, 63);
    link.write(PL_PORT_RX, PL_RX_CONTROL, PL_COMMAND_APPLY_CODE);
    uint32_t status = PL_STATUS_PENDING;
    for (int poll = 0; poll < 2000 && (status & (PL_STATUS_PENDING | PL_STATUS_BUSY)); ++poll)
        status = link.read(PL_PORT_RX, PL_RX_STATUS);
    require(!(status & (PL_STATUS_PENDING | PL_STATUS_BUSY)), "the apply-code command never ended");
    require(link.applied_code() == 63, "code 63 was never applied");
    uint32_t code = link.read(PL_PORT_RX, PL_RX_CODE);
    require((code >> PL_CODE_APPLIED_SHIFT & PL_CODE_MASK) == 63, "code register does not read 63 applied");
    int retrained = trained(link, setup, 0).code;
    std::printf("  trained from code 0: %d, retrained from code 63: %d\n", fresh, retrained);
    require(std::abs(retrained - fresh) <= 1, "retraining from code 63 chose code " + std::to_string(retrained) +
                                                  ", training from reset chose " + std::to_string(fresh));
}

void case_dead_clock(const Setup &setup)
{
    LinkOptions options = link_options(setup.assumptions, setup.parameters.ui_ps);
    options.dead_clock = true;
    Link link(setup.parameters, options);
    Training training = train(link);
    uint32_t status = link.read(PL_PORT_RX, PL_RX_STATUS);
    std::printf("  pl_train returned %s, status %s, %llu rx word clocks\n",
                pl_status_name(pl_status(training.status)), status_text(status).c_str(),
                (unsigned long long)link.rx_word_clocks);
    require(link.rx_word_clocks == 0, "the rx word clock ran without a forwarded clock");
    require(training.status == PL_ERROR_WATCHDOG, std::string("pl_train returned ") +
                                                      pl_status_name(pl_status(training.status)) +
                                                      ", not the watchdog");
    require(status & PL_STATUS_WATCHDOG, "status shows no watchdog");
    std::printf("dead_lane_flag = 1\n");
}

void case_synchroniser(const Setup &setup)
{
    require(random_synchroniser(), "this binary holds the plain synchroniser; run pulselane_model_random_sync");
    for (uint64_t seed = 1; seed <= 4; ++seed) {
        LinkOptions options = link_options(setup.assumptions, setup.parameters.ui_ps);
        options.logic_seed = seed;
        std::printf("  synchroniser seed %llu\n", (unsigned long long)seed);
        Link link(setup.parameters, options);
        trained(link, setup, 0);
    }
}

// the dead register as the training code read it, and as it reads once training is over: a
// second sweep that leaves the dead bit out keeps its flag
void check_dead_read(Link &link, const Training &training, uint32_t expected)
{
    std::printf("  dead register read during training 0x%04x, status bits seen %s\n", training.dead_read,
                status_text(training.statuses_seen).c_str());
    require(training.dead_read == expected, "dead register read " + std::to_string(training.dead_read) +
                                                " during training, expected " + std::to_string(expected));
    uint32_t after = link.read(PL_PORT_RX, PL_RX_DEAD) & PL_DEAD_MASK;
    std::printf("  dead register after training 0x%04x\n", after);
    require(after == expected, "dead register reads " + std::to_string(after) + " after training, expected " +
                                   std::to_string(expected));
}

void case_stuck_bit(const Setup &setup)
{
    LinkOptions options = link_options(setup.assumptions, setup.parameters.ui_ps);
    options.stuck_bit = 5;
    options.stuck_level = 0;
    Link link(setup.parameters, options);
    Training training = trained(link, setup, 1u << 5);
    check_dead_read(link, training, 1u << 5);

    // the dead bit costs a second sweep, and the training time holds both
    const uint64_t sweep_clocks = 64 * (1 + 16 + PL_WINDOW_DEFAULT);
    std::printf("  %llu training clocks against two sweeps of %llu\n", (unsigned long long)training.register_clocks,
                (unsigned long long)sweep_clocks);
    require(training.register_clocks > 2 * sweep_clocks,
            "training time " + std::to_string(training.register_clocks) + " does not cover two sweeps of " +
                std::to_string(sweep_clocks));
}

void case_dead_lane(const Setup &setup)
{
    LinkOptions options = link_options(setup.assumptions, setup.parameters.ui_ps);
    options.dead_lane = 11;
    Link link(setup.parameters, options);
    check_dead_read(link, trained(link, setup, 1u << 11), 1u << 11);
}

}

int command_case(const std::string &name, const Arguments &arguments)
{
    Setup setup;
    setup.parameters = read_parameters(arguments.required("parameters"));
    setup.assumptions.seed = uint64_t(arguments.number("seed", 1));
    setup.assumptions.skew_seed = uint64_t(arguments.number("skew-seed", 1));
    setup.assumptions.phase_seed = setup.assumptions.seed;
    setup.sigma = random_sigma(setup.assumptions.jitter_rms_ps);

    std::map<std::string, std::function<void(const Setup &)>> cases = {
        {"normal", case_normal},           {"two_dies", case_two_dies},       {"slip_window", case_slip_window},
        {"settle", case_settle},           {"dead_clock", case_dead_clock},   {"synchroniser", case_synchroniser},
        {"stuck_bit", case_stuck_bit},     {"eye_position", case_eye_position},
        {"dead_lane", case_dead_lane},
    };
    if (!cases.count(name)) {
        std::string known;
        for (auto &entry : cases)
            known += (known.empty() ? "" : ", ") + entry.first;
        throw std::runtime_error("unknown case " + name + " (known: " + known + ")");
    }
    LinkOptions shown = link_options(setup.assumptions, setup.parameters.ui_ps);
    print_assumptions(setup.assumptions, shown, setup.parameters.ui_ps);
    try {
        cases[name](setup);
    } catch (const std::exception &failure) {
        std::printf("case %s failed: %s\n", name.c_str(), failure.what());
        return 1;
    }
    std::printf("case %s passed\n", name.c_str());
    return 0;
}
