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
constexpr double margin_minimum_ui = 0.3;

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

std::string repair_text(int repair)
{
    return repair == repair_none ? "none" : "physical " + std::to_string(repair);
}

std::string flag_text(int status)
{
    return pl_status_name(pl_status(status));
}

uint32_t bit_mask(std::initializer_list<int> bits)
{
    uint32_t mask = 0;
    for (int bit : bits)
        mask |= 1u << bit;
    return mask;
}

// logic clocks from the last training's first sweep command to its last apb access, by the model's count
uint64_t clocks_of_last_training()
{
    const std::vector<Access> &accesses = last_accesses();
    for (const Access &access : accesses)
        if (access.port == PL_PORT_RX && access.write && access.address == PL_RX_CONTROL &&
            (access.value & PL_COMMAND_MASK) == PL_COMMAND_SWEEP)
            return accesses.back().clocks - access.clocks;
    throw CaseFailure("the training sent no sweep command");
}

void print_outcome(const Setup &setup, const Training &training, const TrafficResult &traffic)
{
    double ui = setup.parameters.ui_ps;
    const BitMargin &worst = traffic.margins.bits[traffic.margins.worst];
    std::printf("  repair %s, %s, code %d, slip of bit 0 %d, %llu training clocks, %llu traffic errors in %llu bits "
                "compared, margin %.3f UI (envelope of the %zu lines in use), narrowest line %d on its own %.3f UI\n",
                repair_text(training.repair).c_str(), flag_text(training.status).c_str(), training.code,
                training.slips[0], (unsigned long long)training.register_clocks,
                (unsigned long long)traffic.check.bit_errors, (unsigned long long)traffic.check.bits_compared,
                traffic.margins.common.margin_ps / ui, traffic.margins.bits.size(), worst.bit, worst.margin_ps / ui);
}

void print_refused(const Training &training, uint64_t clocks)
{
    std::printf("  repair %s, %s, no traffic, %llu logic clocks from the sweep command to the end of training\n",
                repair_text(training.repair).c_str(), flag_text(training.status).c_str(), (unsigned long long)clocks);
}

// a training that must succeed with the dead bits and the repair given, then traffic on the
// sixteen logical bits with the margins of the lines that carry them
Training trained(Link &link, const Setup &setup, uint32_t dead_expected, int repair_expected,
                 const pl_config *config = nullptr, TrafficResult *traffic_out = nullptr)
{
    Training training = train(link, config);
    require(training.problem.empty(), training.problem + ", status " + status_text(training.status_word));
    require(training.dead_mask == dead_expected,
            "dead bits " + std::to_string(training.dead_mask) + ", expected " + std::to_string(dead_expected));
    require(training.repair == repair_expected,
            "repair " + repair_text(training.repair) + ", expected " + repair_text(repair_expected));
    int status_expected = repair_expected != repair_none ? PL_OK_REPAIRED : dead_expected ? PL_OK_DEAD_BITS : PL_OK;
    require(training.status == status_expected,
            "pl_train returned " + flag_text(training.status) + ", expected " + flag_text(status_expected));
    require(training.counted, "the model saw no sweep command and status read");
    require(training.register_clocks <= training.model_clocks &&
                training.model_clocks <= training.register_clocks + training.model_slack,
            "training-time register reads " + std::to_string(training.register_clocks) + " clocks, the model counted " +
                std::to_string(training.model_clocks));
    require(training.register_clocks <= training_limit,
            "training took " + std::to_string(training.register_clocks) + " word clocks");
    require(link.applied_code() == training.code, "applied code " + std::to_string(link.applied_code()) +
                                                      " is not the trained code " + std::to_string(training.code));
    uint32_t in_use = physical_in_use(training.repair);
    TrafficResult traffic = run_traffic(link, logical_mask, in_use, setup.sigma, setup.parameters.aperture_width_ps);
    require(traffic.check.passed, "traffic: " + traffic.check.problem);
    require(traffic.check.lanes_compared == lanes, "traffic compared on " +
                                                       std::to_string(traffic.check.lanes_compared) + " bits");
    print_outcome(setup, training, traffic);
    if (traffic_out)
        *traffic_out = traffic;
    return training;
}

uint32_t rx_repair(Link &link)
{
    return link.read(PL_PORT_RX, PL_RX_REPAIR) & PL_REPAIR_MASK;
}

uint32_t tx_repair(Link &link)
{
    return link.read(PL_PORT_TX, PL_TX_REPAIR) & PL_REPAIR_MASK;
}

void case_normal(const Setup &setup)
{
    Link link(setup.parameters, link_options(setup.assumptions, setup.parameters.ui_ps));
    trained(link, setup, 0, repair_none);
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
        trained(link, setup, 0, repair_none);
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
    std::printf("  tx held on PRBS7: pl_train returned %s, status %s\n", flag_text(training.status).c_str(),
                status_text(status).c_str());
    require(training.status == PL_ERROR_SLIP_TIMEOUT,
            "pl_train returned " + flag_text(training.status) + ", not a slip time-out");
    require(status & PL_STATUS_TIMEOUT, "status shows no time-out");
    require(!(status & PL_STATUS_DONE), "status shows done after a slip search that never saw a marker");
    uint32_t dead = link.read(PL_PORT_RX, PL_RX_DEAD) & PL_DEAD_MASK;
    std::printf("  dead register after the slip time-out 0x%05x\n", dead);
    require(dead == logical_mask, "the slip time-out left logical bits without a marker unflagged");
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
        Training training = trained(link, setup, 0, repair_none, &config);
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
        Training training = trained(link, setup, 0, repair_none, &config, &traffic);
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
        fresh = trained(link, setup, 0, repair_none).code;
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
    int retrained = trained(link, setup, 0, repair_none).code;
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
    std::printf("  pl_train returned %s, status %s, %llu rx word clocks\n", flag_text(training.status).c_str(),
                status_text(status).c_str(), (unsigned long long)link.rx_word_clocks);
    require(link.rx_word_clocks == 0, "the rx word clock ran without a forwarded clock");
    require(training.status == PL_ERROR_WATCHDOG, "pl_train returned " + flag_text(training.status) +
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
        trained(link, setup, 0, repair_none);
    }
}

// the dead register as the training code read it after the sweep, and as it reads once training
// is over
void check_dead_read(Link &link, const Training &training, uint32_t expected)
{
    std::printf("  dead register read during training 0x%05x, status bits seen %s\n", training.dead_read,
                status_text(training.statuses_seen).c_str());
    require(training.dead_read == expected, "dead register read " + std::to_string(training.dead_read) +
                                                " during training, expected " + std::to_string(expected));
    uint32_t after = link.read(PL_PORT_RX, PL_RX_DEAD) & PL_DEAD_MASK;
    std::printf("  dead register after training 0x%05x\n", after);
    require(after == expected, "dead register reads " + std::to_string(after) + " after training, expected " +
                                   std::to_string(expected));
}

// a dead physical line below the spare is repaired by the shift, and the spare carries the last
// logical bit
void repaired_line(const Setup &setup, LinkOptions options, int bit, const char *fault)
{
    std::printf("  %s at physical %d: expected flagged dead, repaired, no traffic error\n", fault, bit);
    Link link(setup.parameters, options);
    Training training = trained(link, setup, 1u << bit, bit);
    check_dead_read(link, training, 1u << bit);
    require(tx_repair(link) == uint32_t(bit) && rx_repair(link) == uint32_t(bit),
            "the dies read repairs " + std::to_string(tx_repair(link)) + " (tx) and " +
                std::to_string(rx_repair(link)) + " (rx)");
}

void case_stuck_bit(const Setup &setup)
{
    LinkOptions options = link_options(setup.assumptions, setup.parameters.ui_ps);
    options.stuck_bit = 5;
    options.stuck_level = 0;
    repaired_line(setup, options, 5, "deserializer bit stuck at 0");
}

void case_dead_lane(const Setup &setup)
{
    LinkOptions options = link_options(setup.assumptions, setup.parameters.ui_ps);
    options.open_lines = 1u << 11;
    repaired_line(setup, options, 11, "open line");
}

void open_spare(const Setup &setup)
{
    std::printf("  open line at physical %d: expected the spare flagged dead, no repair, no traffic error\n",
                spare_bit);
    LinkOptions options = link_options(setup.assumptions, setup.parameters.ui_ps);
    options.open_lines = 1u << spare_bit;
    Link link(setup.parameters, options);
    Training training = trained(link, setup, 1u << spare_bit, repair_none);
    check_dead_read(link, training, 1u << spare_bit);
    require(tx_repair(link) == repair_none && rx_repair(link) == repair_none, "a die reads a repair in use");
}

// every position runs, and the case fails at the end on the first position that failed
void case_open_line(const Setup &setup)
{
    std::string failed;
    for (int bit : {0, 8, 15, spare_bit}) {
        try {
            if (bit == spare_bit) {
                open_spare(setup);
            } else {
                LinkOptions options = link_options(setup.assumptions, setup.parameters.ui_ps);
                options.open_lines = 1u << bit;
                repaired_line(setup, options, bit, "open line");
            }
        } catch (const CaseFailure &failure) {
            std::printf("  open line at physical %d failed: %s\n", bit, failure.what());
            if (failed.empty())
                failed = "open line at physical " + std::to_string(bit) + ": " + failure.what();
        }
    }
    require(failed.empty(), failed);
}

void case_two_open_lines(const Setup &setup)
{
    uint32_t open = bit_mask({3, 12});
    std::printf("  open lines at physical 3 and 12: expected no repair possible, both flagged dead\n");
    LinkOptions options = link_options(setup.assumptions, setup.parameters.ui_ps);
    options.open_lines = open;
    Link link(setup.parameters, options);
    Training training = train(link);
    print_refused(training, clocks_of_last_training());
    require(training.status == PL_ERROR_UNREPAIRABLE,
            "pl_train returned " + flag_text(training.status) + ", not unrepairable");
    require(training.dead_mask == open, "dead bits " + std::to_string(training.dead_mask) + ", expected " +
                                            std::to_string(open));
    uint32_t dead = link.read(PL_PORT_RX, PL_RX_DEAD) & PL_DEAD_MASK;
    std::printf("  dead register after training 0x%05x, repairs in use %u (tx) and %u (rx)\n", dead,
                tx_repair(link), rx_repair(link));
    require(dead == open, "the dead register reads " + std::to_string(dead));
    require(tx_repair(link) == repair_none && rx_repair(link) == repair_none, "a die reads a repair in use");
    require(clocks_of_last_training() <= training_limit, "the training ran past the limit");
    std::printf("dead_lane_flag = 1\n");
}

void case_swapped_lines(const Setup &setup)
{
    // two lines crossed between the dies pass the sweep, since the checkers lock to any PRBS7
    // phase, and fail the cross-bit check on both bits
    uint32_t crossed = bit_mask({4, 5});
    for (int open : {-1, 12}) {
        LinkOptions options = link_options(setup.assumptions, setup.parameters.ui_ps);
        options.swapped = {4, 5};
        if (open >= 0)
            options.open_lines = 1u << open;
        if (open < 0)
            std::printf("  physical 4 and 5 swapped: expected the cross-bit check to fail on both, no repair\n");
        else
            std::printf("  physical 4 and 5 swapped, physical %d open: expected repair %d taken, the cross-bit "
                        "check to fail on 4 and 5, and the repair undone on both dies\n", open, open);
        Link link(setup.parameters, options);
        Training training = train(link);
        int taken = repair_none;
        for (const Access &access : last_accesses())
            if (access.port == PL_PORT_TX && access.write && access.address == PL_TX_REPAIR &&
                (access.value & PL_REPAIR_MASK) != repair_none && taken == repair_none)
                taken = int(access.value & PL_REPAIR_MASK);
        print_refused(training, clocks_of_last_training());
        std::printf("  repair taken %s, skewed bits 0x%04x, repair undone %s, repairs in use %u (tx) and %u (rx)\n",
                    repair_text(taken).c_str(), training.skew_mask, training.repair_undone ? "yes" : "no",
                    tx_repair(link), rx_repair(link));
        require(taken == (open >= 0 ? open : repair_none), "the training took repair " + repair_text(taken));
        require(training.status == PL_ERROR_SKEW, "pl_train returned " + flag_text(training.status) +
                                                      ", not the cross-bit check's skew");
        require(training.skew_mask == crossed, "skewed bits " + std::to_string(training.skew_mask));
        require(training.repair_undone == (open >= 0), std::string("the repair was ") +
                                                           (training.repair_undone ? "" : "not ") + "undone");
        require(tx_repair(link) == repair_none && rx_repair(link) == repair_none, "a die reads a repair in use");
        require(clocks_of_last_training() <= training_limit, "the training ran past the limit");
    }
}

void case_skewed_bit(const Setup &setup)
{
    // half a UI more skew on one line: its eye is as wide as the others', so it is neither dead nor
    // narrow, and only the AND of the bits shows it
    int bit = 6;
    std::printf("  physical %d given half a UI of extra skew: expected no dead bit, repaired\n", bit);
    LinkOptions options = link_options(setup.assumptions, setup.parameters.ui_ps);
    options.skew_ps[bit] += setup.parameters.ui_ps / 2;
    Link link(setup.parameters, options);
    Training training = trained(link, setup, 0, bit);
    std::printf("  longest passing run of the sixteen logical bits %d codes, %d codes without physical %d\n",
                training.run_without_repair, training.run_with_repair, bit);
    require(training.run_with_repair > training.run_without_repair + int(PL_REPAIR_GAIN_DEFAULT),
            "the repair gained too few codes");
}

// A longer trace has more loss and more delay, and its low-pass spreads each pulse. The line's own
// responses are spread by a Gaussian of 240 ps rms, which keeps their area, scaled by 0.95 and moved
// 80 ps later with the bias step; on the clean line the pulse's peak falls from 229 to 94 mV and
// its width at half height grows from 260 to 640 ps. The neighbours' crosstalk stays that of the bundle.
LongTrace long_trace_at(int bit)
{
    LongTrace trace;
    trace.bit = bit;
    trace.loss = 0.95;
    trace.delay_ps = 80;
    trace.widening_ps = 240;
    return trace;
}

void case_long_trace(const Setup &setup)
{
    int bit = 10;
    double ui = setup.parameters.ui_ps;
    LinkOptions options = link_options(setup.assumptions, ui);
    options.long_trace = long_trace_at(bit);

    // the bit's own margin, with the repair held off by a gain no run can reach
    {
        std::printf("  physical %d on a long trace, repair held off: its own margin must be below %.1f UI\n", bit,
                    margin_minimum_ui);
        pl_config config;
        pl_default_config(&config);
        config.repair_gain = PL_CODES;
        Link link(setup.parameters, options);
        TrafficResult traffic;
        trained(link, setup, 0, repair_none, &config, &traffic);
        for (const BitMargin &line : traffic.margins.bits) {
            std::printf("    line %2d: own margin %.3f UI\n", line.bit, line.margin_ps / ui);
            if (line.bit == bit)
                require(line.margin_ps / ui < margin_minimum_ui, "the long trace keeps its own margin");
            else
                require(line.margin_ps / ui > margin_minimum_ui, "line " + std::to_string(line.bit) +
                                                                     " keeps too little margin of its own");
        }
    }

    std::printf("  physical %d on a long trace: expected repaired, the sixteen lines in use above %.1f UI each\n",
                bit, margin_minimum_ui);
    Link link(setup.parameters, options);
    TrafficResult traffic;
    Training training = trained(link, setup, 0, bit, nullptr, &traffic);
    std::printf("  longest passing run of the sixteen logical bits %d codes, %d codes without physical %d\n",
                training.run_without_repair, training.run_with_repair, bit);
    for (const BitMargin &line : traffic.margins.bits)
        require(line.margin_ps / ui > margin_minimum_ui,
                "line " + std::to_string(line.bit) + " keeps too little margin of its own");
}

void case_retrain_repaired(const Setup &setup)
{
    // every training starts from no repair on both dies, so a retraining finds the open line again
    int bit = 5;
    LinkOptions options = link_options(setup.assumptions, setup.parameters.ui_ps);
    options.open_lines = 1u << bit;
    Link link(setup.parameters, options);
    std::printf("  open line at physical %d, first training: expected repaired\n", bit);
    trained(link, setup, 1u << bit, bit);
    std::printf("  the same link trained again: expected the repair undone before the sweep and found again\n");
    trained(link, setup, 1u << bit, bit);

    bool tx_cleared = false, tx_read_back = false, rx_cleared = false;
    for (const Access &access : last_accesses()) {
        if (access.port == PL_PORT_RX && access.write && access.address == PL_RX_CONTROL &&
            (access.value & PL_COMMAND_MASK) == PL_COMMAND_SWEEP)
            break;
        if (access.port == PL_PORT_TX && access.address == PL_TX_REPAIR) {
            if (access.write)
                tx_cleared = (access.value & PL_REPAIR_MASK) == repair_none;
            else
                tx_read_back = tx_cleared && (access.value & PL_REPAIR_MASK) == repair_none;
        }
        if (access.port == PL_PORT_RX && access.write && access.address == PL_RX_REPAIR)
            rx_cleared = (access.value & PL_REPAIR_MASK) == repair_none;
    }
    std::printf("  before the second sweep: tx repair written none %s, read back none %s; sweep sent with repair "
                "none %s\n", tx_cleared ? "yes" : "no", tx_read_back ? "yes" : "no", rx_cleared ? "yes" : "no");
    require(tx_cleared && tx_read_back && rx_cleared, "the second training did not start from no repair");
    require(tx_repair(link) == uint32_t(bit) && rx_repair(link) == uint32_t(bit), "the repair in use moved");
}

void case_apb_reset_repaired(const Setup &setup)
{
    // an apb reset of either die during traffic leaves the repair in each die's core
    int bit = 9;
    double ui = setup.parameters.ui_ps;
    LinkOptions options = link_options(setup.assumptions, ui);
    options.open_lines = 1u << bit;
    Link link(setup.parameters, options);
    std::printf("  open line at physical %d, repaired, then each die's apb reset during traffic: expected no "
                "traffic error and the repair read back unchanged\n", bit);
    Training training = trained(link, setup, 1u << bit, bit);

    link.set_jitter(false);
    link.run_word_clocks(64);
    link.start_traffic_record();
    link.start_record();
    link.run_word_clocks(600);
    double hold = 20 * 1e6 / options.tx_pclk_mhz;
    link.apb_reset(PL_PORT_TX, hold);
    link.run_word_clocks(600);
    link.apb_reset(PL_PORT_RX, hold);
    link.run_word_clocks(600);
    link.stop_record();
    TrafficCheck check = link.check_traffic(logical_mask, 16);
    require(check.passed, "traffic across the apb resets: " + check.problem);
    Margins margins = bathtub_margins(link, physical_in_use(bit), setup.sigma, setup.parameters.aperture_width_ps);
    uint32_t tx = tx_repair(link), rx = rx_repair(link);
    uint32_t pattern = link.read(PL_PORT_TX, PL_TX_PATTERN) & PL_PATTERN_MASK;
    std::printf("  across both apb resets: repair %s, %s, %llu traffic errors in %llu bits compared, margin %.3f UI "
                "(envelope of the %zu lines in use); repairs read back %u (tx) and %u (rx), tx pattern %u\n",
                repair_text(training.repair).c_str(), flag_text(training.status).c_str(),
                (unsigned long long)check.bit_errors, (unsigned long long)check.bits_compared,
                margins.common.margin_ps / ui, margins.bits.size(), tx, rx, pattern);
    require(tx == uint32_t(bit) && rx == uint32_t(bit), "a die reads another repair after its apb reset");
    require(pattern == PL_PATTERN_TRAFFIC, "the tx pattern reads " + std::to_string(pattern));
    require(link.applied_code() == training.code, "the code moved");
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
        {"normal", case_normal},
        {"two_dies", case_two_dies},
        {"slip_window", case_slip_window},
        {"settle", case_settle},
        {"dead_clock", case_dead_clock},
        {"synchroniser", case_synchroniser},
        {"stuck_bit", case_stuck_bit},
        {"eye_position", case_eye_position},
        {"dead_lane", case_dead_lane},
        {"open_line", case_open_line},
        {"two_open_lines", case_two_open_lines},
        {"swapped_lines", case_swapped_lines},
        {"skewed_bit", case_skewed_bit},
        {"long_trace", case_long_trace},
        {"retrain_repaired", case_retrain_repaired},
        {"apb_reset_repaired", case_apb_reset_repaired},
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
