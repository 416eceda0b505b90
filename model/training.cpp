#include "training.h"

#include <algorithm>
#include <cstdio>

#include "pulselane.h"
#include "random.h"

namespace {

struct Context {
    Link *link;
    std::vector<Access> accesses;
};

uint32_t bus_read(void *opaque, int port, uint32_t address)
{
    auto *context = static_cast<Context *>(opaque);
    uint32_t value = context->link->read(port, address);
    context->accesses.push_back({port, false, address, value, context->link->rx_logic_clocks});
    return value;
}

void bus_write(void *opaque, int port, uint32_t address, uint32_t value)
{
    auto *context = static_cast<Context *>(opaque);
    context->accesses.push_back({port, true, address, value, context->link->rx_logic_clocks});
    context->link->write(port, address, value);
}

std::vector<Access> accesses_kept;

}

const std::vector<Access> &last_accesses()
{
    return accesses_kept;
}

bool trained_ok(int status)
{
    return status == PL_OK || status == PL_OK_DEAD_BITS || status == PL_OK_REPAIRED;
}

LinkOptions link_options(const Assumptions &assumptions, double ui_ps)
{
    (void)ui_ps;
    LinkOptions options;
    options.jitter_rms_ps = assumptions.jitter_rms_ps;
    options.data_jitter_seed = 2 * assumptions.seed + 1;
    options.clock_jitter_seed = 2 * assumptions.seed + 2;
    options.spare_jitter_seed = 2 * assumptions.seed + 1 + (uint64_t(1) << 40);
    Random skew(assumptions.skew_seed);
    // the spare's skew is drawn after the sixteen bits', so theirs stay those of the sixteen-line model
    for (int bit = 0; bit < physical_bits; ++bit) {
        int whole = skew.integer(0, assumptions.skew_spread_ui);
        double fraction = (2 * skew.uniform() - 1) * assumptions.skew_fraction_ps;
        options.skew_ps[bit] = whole * ui_ps + fraction;
    }
    Random phase(assumptions.phase_seed * 7919 + 17);
    options.divider_phase = phase.integer(0, 3);
    options.clock_skew_ps = assumptions.clock_skew_ps;
    options.clock_set_mv = assumptions.clock_set_mv;
    options.clock_reset_mv = assumptions.clock_reset_mv;
    return options;
}

void print_assumptions(const Assumptions &assumptions, const LinkOptions &options, double ui_ps)
{
    std::printf("model assumptions (not measured):\n");
    std::printf("  random jitter %.2f ps rms on every clock edge and every data edge, seeds %llu and %llu\n",
                options.jitter_rms_ps, (unsigned long long)options.data_jitter_seed,
                (unsigned long long)options.clock_jitter_seed);
    std::printf("  line order d0..d7, clock, d8..d15, spare d16, crosstalk from the adjacent lines only\n");
    std::printf("  static skew from seed %llu, 0 to %d UI plus up to %.1f ps either way:\n",
                (unsigned long long)assumptions.skew_seed, assumptions.skew_spread_ui,
                assumptions.skew_fraction_ps);
    for (int bit = 0; bit < physical_bits; ++bit) {
        double whole = std::floor(options.skew_ps[bit] / ui_ps + 0.5);
        std::printf("    %s %2d: %2.0f UI %+6.2f ps\n", bit == spare_bit ? "spare" : "bit  ", bit, whole,
                    options.skew_ps[bit] - whole * ui_ps);
    }
    std::printf("  rx divider starts on clock_b edge %d of 4 (phase seed %llu)\n", options.divider_phase,
                (unsigned long long)assumptions.phase_seed);
    std::printf("  apb clocks %.0f MHz (tx) and %.0f MHz (rx)\n", options.tx_pclk_mhz, options.rx_pclk_mhz);
    if (options.clock_skew_ps != 0)
        std::printf("  forwarded clock launched %+.1f ps against every data bit\n", options.clock_skew_ps);
    if (options.clock_set_mv > 0)
        std::printf("  clock receiver thresholds set %.2f mV and reset %.2f mV, data receivers those of the"
                    " parameter file\n", options.clock_set_mv, options.clock_reset_mv);
}

namespace {

pl_config configured(const pl_config *override_config)
{
    pl_config config;
    pl_default_config(&config);
    if (override_config)
        config = *override_config;
    return config;
}

}

Training train(Link &link, const pl_config *override_config)
{
    Context context{&link, {}};
    pl_bus bus{bus_read, bus_write, &context};
    pl_config config = configured(override_config);
    pl_result result{};

    Training training;
    training.status = pl_train(&bus, &config, &result);
    training.code = int(result.code);
    for (int lane = 0; lane < lanes; ++lane)
        training.slips[lane] = int(result.slips[lane]);
    training.dead_mask = result.dead_mask;
    training.repair = int(result.repair);
    training.repair_undone = result.repair_undone != 0;
    training.run_without_repair = int(result.run_without_repair);
    training.run_with_repair = int(result.run_with_repair);
    training.skew_mask = result.skew_mask;
    training.status_word = result.status;
    training.register_clocks = result.training_clocks;

    for (const Access &access : context.accesses)
        if (access.port == PL_PORT_RX && !access.write) {
            if (access.address == PL_RX_DEAD)
                training.dead_read |= access.value & PL_DEAD_MASK;
            if (access.address == PL_RX_STATUS)
                training.statuses_seen |= access.value;
        }

    // the model's own count of logic clocks, from the last sweep command without CONTINUE to the
    // first status read after the check command that shows the check ended
    const Access *start = nullptr, *end = nullptr;
    bool checking = false;
    uint64_t gap = 0;
    for (size_t index = 0; index < context.accesses.size(); ++index) {
        const Access &access = context.accesses[index];
        if (access.port != PL_PORT_RX)
            continue;
        uint32_t command = access.value & PL_COMMAND_MASK;
        if (access.write && access.address == PL_RX_CONTROL && command == PL_COMMAND_SWEEP &&
            !(access.value & PL_COMMAND_CONTINUE)) {
            start = &access;
            end = nullptr;
            checking = false;
            gap = 0;
        } else if (start && !end && access.write && access.address == PL_RX_CONTROL) {
            checking = command == PL_COMMAND_CHECK;
        } else if (start && !end && checking && !access.write && access.address == PL_RX_STATUS &&
                   !(access.value & (PL_STATUS_PENDING | PL_STATUS_BUSY))) {
            end = &access;
        }
        if (start && !end && index > 0)
            gap = std::max(gap, access.clocks - context.accesses[index - 1].clocks);
    }
    training.counted = start && end;
    if (training.counted) {
        training.model_clocks = end->clocks - start->clocks;
        training.model_slack = 2 * gap + 32;
    }
    if (!trained_ok(training.status))
        training.problem = std::string("pl_train returned ") + pl_status_name(pl_status(training.status));
    accesses_kept = std::move(context.accesses);
    return training;
}

Recentring recentre(Link &link, const pl_config *override_config)
{
    Context context{&link, {}};
    pl_bus bus{bus_read, bus_write, &context};
    pl_config config = configured(override_config);
    pl_recentre_result result{};

    Recentring recentring;
    recentring.status = pl_recentre(&bus, &config, &result);
    recentring.status_word = result.status;
    recentring.start_code = int(result.start_code);
    recentring.code = int(result.code);
    recentring.left = int(result.left);
    recentring.right = int(result.right);
    recentring.estimated = result.estimated != 0;
    recentring.clocks = result.clocks;

    const Access *start = nullptr, *end = nullptr;
    for (const Access &access : context.accesses) {
        if (access.port != PL_PORT_RX)
            continue;
        if (access.write && access.address == PL_RX_CONTROL && (access.value & PL_COMMAND_MASK) == PL_COMMAND_RECENTRE)
            start = &access;
        else if (start && !end && !access.write && access.address == PL_RX_STATUS &&
                 !(access.value & (PL_STATUS_PENDING | PL_STATUS_BUSY)))
            end = &access;
    }
    if (start && end)
        recentring.model_clocks = end->clocks - start->clocks;
    accesses_kept = std::move(context.accesses);
    return recentring;
}

std::string status_text(uint32_t status_word)
{
    static const char *names[] = {"pending", "busy", "sweep done", "done", "failure", "time-out", "watchdog",
                                  "estimated centre", "spread", "skew", "reset", "errors", "centred"};
    char text[32];
    std::snprintf(text, sizeof text, "0x%08x", status_word);
    std::string described = text;
    for (int bit = 0; bit < 13; ++bit)
        if (status_word >> bit & 1)
            described += std::string(" ") + names[bit];
    return described;
}
