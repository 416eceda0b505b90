#include "training.h"

#include <cstdio>

#include "pulselane.h"
#include "random.h"

namespace {

struct Access {
    int port;
    bool write;
    uint32_t address, value;
    uint64_t clocks;
};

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

}

LinkOptions link_options(const Assumptions &assumptions, double ui_ps)
{
    (void)ui_ps;
    LinkOptions options;
    options.jitter_rms_ps = assumptions.jitter_rms_ps;
    options.data_jitter_seed = 2 * assumptions.seed + 1;
    options.clock_jitter_seed = 2 * assumptions.seed + 2;
    Random skew(assumptions.skew_seed);
    for (int lane = 0; lane < lanes; ++lane) {
        int whole = skew.integer(0, assumptions.skew_spread_ui);
        double fraction = (2 * skew.uniform() - 1) * assumptions.skew_fraction_ps;
        options.skew_ps[lane] = whole * ui_ps + fraction;
    }
    Random phase(assumptions.phase_seed * 7919 + 17);
    options.divider_phase = phase.integer(0, 3);
    return options;
}

void print_assumptions(const Assumptions &assumptions, const LinkOptions &options, double ui_ps)
{
    std::printf("model assumptions (not measured):\n");
    std::printf("  random jitter %.2f ps rms on every clock edge and every data edge, seeds %llu and %llu\n",
                options.jitter_rms_ps, (unsigned long long)options.data_jitter_seed,
                (unsigned long long)options.clock_jitter_seed);
    std::printf("  lane order d0..d7, clock, d8..d15, crosstalk from the adjacent lines only\n");
    std::printf("  static skew from seed %llu, 0 to %d UI plus up to %.1f ps either way:\n",
                (unsigned long long)assumptions.skew_seed, assumptions.skew_spread_ui,
                assumptions.skew_fraction_ps);
    for (int lane = 0; lane < lanes; ++lane) {
        double whole = std::floor(options.skew_ps[lane] / ui_ps + 0.5);
        std::printf("    bit %2d: %2.0f UI %+6.2f ps\n", lane, whole, options.skew_ps[lane] - whole * ui_ps);
    }
    std::printf("  rx divider starts on clock_b edge %d of 4 (phase seed %llu)\n", options.divider_phase,
                (unsigned long long)assumptions.phase_seed);
    std::printf("  apb clocks %.0f MHz (tx) and %.0f MHz (rx)\n", options.tx_pclk_mhz, options.rx_pclk_mhz);
}

Training train(Link &link)
{
    Context context{&link, {}};
    pl_bus bus{bus_read, bus_write, &context};
    pl_config config;
    pl_default_config(&config);
    pl_result result{};

    Training training;
    training.status = pl_train(&bus, &config, &result);
    training.code = int(result.code);
    for (int lane = 0; lane < lanes; ++lane)
        training.slips[lane] = int(result.slips[lane]);
    training.dead_mask = result.dead_mask;
    training.status_word = result.status;
    training.register_clocks = result.training_clocks;

    // the model's own count, from the sweep's start to the read that saw it end
    uint64_t start = 0, end = 0, gap = 0, previous = 0;
    bool started = false;
    for (const Access &access : context.accesses) {
        if (access.port != PL_PORT_RX)
            continue;
        if (!started && access.write) {
            started = true;
            start = previous = access.clocks;
        }
        if (started) {
            gap = std::max(gap, access.clocks - previous);
            previous = access.clocks;
            end = access.clocks;
        }
    }
    training.counted = started;
    training.model_clocks = end - start;
    training.model_slack = 2 * gap + 32;
    if (training.status != 0)
        training.problem = "pl_train returned " + std::to_string(training.status);
    return training;
}

std::string status_text(uint32_t status_word)
{
    char text[32];
    std::snprintf(text, sizeof text, "0x%08x", status_word);
    return text;
}
