// pl_train and pl_read_errors on both tops over ideal lines: each bit delayed
// by a common offset and its own skew, one bit forced stuck, the RX word clock
// stopped, one die's core reset during training or a read-out, or the RX APB
// side reset between two commands
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <deque>
#include <string>
#include <vector>

#include "Vfirmware_link.h"
#include "verilated.h"

extern "C" {
#include "pulselane.h"
}

namespace {

struct Bench {
    Vfirmware_link top;
    uint64_t time_ps = 0;
    bool rx_clock_running = true;
    int offset = 0;
    int skew[PL_PHYSICAL_BITS] = {};
    uint32_t stuck_low = 0;
    // RX line p receives TX line source[p]; outside the codes in pass_codes[p] its bits are noise
    int source[PL_PHYSICAL_BITS] = {0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16};
    uint64_t pass_codes[PL_PHYSICAL_BITS] = {};
    uint32_t noise = 0x2545F491u;
    // noise on one line for some logic clocks after a given RX command is taken
    uint32_t noise_after_command = 0;
    int noise_line = -1;
    uint64_t noise_from = 0;
    uint64_t noise_to = 0;
    uint64_t noise_command_clock = 0;
    std::deque<int> bits[PL_PHYSICAL_BITS];
    uint64_t transactions = 0;
    // a core reset of one die some transactions after a given RX command, or
    // at the first access to a given RX address after it
    int reset_port = -1;
    uint32_t reset_after_command = 0;
    uint64_t reset_delay = 40;
    uint32_t reset_address = 0;
    uint64_t reset_at = 0;
    int resets = 0;
    uint64_t reset_start_ps = 0;
    bool drop_pattern_writes = false;

    // a reset of the RX APB side alone after a given access that follows a given RX command
    uint32_t apb_reset_after_command = 0;
    int apb_reset_access_port = -1;
    bool apb_reset_access_write = false;
    uint32_t apb_reset_access_address = 0;
    bool apb_reset_armed = false;
    int apb_resets = 0;

    // every RX command as the logic takes it, in RX logic clocks
    struct Taken {
        uint32_t command;
        uint32_t live;
        uint32_t window;
        uint32_t sweep_timeout;
        uint32_t slip_timeout;
        uint32_t repair;
        uint64_t clock;
    };
    std::vector<Taken> taken;
    uint64_t logic_clocks = 0;
    uint64_t snapshot_write_ps = 0;
    bool last_logic_clock = false;
    bool last_strobe = false;

    Bench() {
        for (auto &codes : pass_codes) codes = ~uint64_t(0);
    }

    void set_word(VlWide<5> &word, int lane, uint8_t value) {
        int bit = 8 * lane;
        word[bit / 32] = (word[bit / 32] & ~(0xFFu << (bit % 32))) | (uint32_t(value) << (bit % 32));
    }
    uint8_t get_word(const VlWide<5> &word, int lane) {
        int bit = 8 * lane;
        return uint8_t(word[bit / 32] >> (bit % 32));
    }

    // one step of 1 ns: the word clocks have 2 ns halves, pclk 5 ns
    void step() {
        time_ps += 1000;
        uint64_t ns = time_ps / 1000;
        bool word_clock = (ns / 2) % 2;
        bool previous_word = top.tx_word_clock;
        top.tx_word_clock = word_clock;
        if (rx_clock_running) top.rx_word_clock = word_clock;
        top.pclk = (ns / 5) % 2;
        top.eval();
        if (previous_word && !word_clock) {
            // the serializer takes the byte on the falling edge
            for (int lane = 0; lane < int(PL_PHYSICAL_BITS); ++lane) {
                uint8_t value = get_word(top.serializer_word, lane);
                for (int b = 0; b < 8; ++b) bits[lane].push_back((value >> b) & 1);
                while (bits[lane].size() > 128) bits[lane].pop_front();
            }
        }
        if (!previous_word && word_clock && rx_clock_running) {
            // the deserializer's byte changes after the rising edge
            for (int lane = 0; lane < int(PL_PHYSICAL_BITS); ++lane) {
                uint8_t value = 0;
                int delay = offset + skew[lane];
                const std::deque<int> &sent = bits[source[lane]];
                int size = int(sent.size());
                for (int b = 0; b < 8; ++b) {
                    int index = size - 8 - delay + b;
                    if (index >= 0 && index < size && sent[index]) value |= uint8_t(1u << b);
                }
                bool noisy = !((pass_codes[lane] >> top.delay_code) & 1u)
                             || (lane == noise_line && noise_command_clock != 0
                                 && logic_clocks >= noise_command_clock + noise_from
                                 && logic_clocks < noise_command_clock + noise_to);
                if (noisy) {
                    noise = noise * 1664525u + 1013904223u;
                    value ^= uint8_t(noise >> 24);
                }
                if (stuck_low & (1u << lane)) value = 0;
                set_word(top.deserializer_word, lane, value);
            }
            top.eval();
        }
        if (top.rx_logic_clock && !last_logic_clock) ++logic_clocks;
        last_logic_clock = top.rx_logic_clock;
        if (top.rx_command_strobe && !last_strobe) {
            taken.push_back({top.rx_command, top.rx_command_live, top.rx_command_window,
                             top.rx_command_sweep_timeout, top.rx_command_slip_timeout, top.rx_command_repair,
                             logic_clocks});
            if (noise_after_command != 0 && top.rx_command == noise_after_command && noise_command_clock == 0)
                noise_command_clock = logic_clocks;
        }
        last_strobe = top.rx_command_strobe;
    }

    void run_to_pclk_rise() {
        bool before = top.pclk;
        do {
            before = top.pclk;
            step();
        } while (!(top.pclk && !before));
    }

    void pulse_core_reset(int port) {
        reset_start_ps = time_ps;
        (port == PL_PORT_RX ? top.rx_reset_n : top.tx_reset_n) = 0;
        for (int i = 0; i < 12; ++i) step();
        (port == PL_PORT_RX ? top.rx_reset_n : top.tx_reset_n) = 1;
        ++resets;
    }

    // the settling time stands for the gap between two commands, long enough
    // for the status to return after the reset
    void pulse_apb_reset() {
        top.rx_presetn = 0;
        for (int i = 0; i < 12; ++i) step();
        top.rx_presetn = 1;
        for (int i = 0; i < 400; ++i) step();
        ++apb_resets;
    }

    uint32_t access(int port, bool write, uint32_t address, uint32_t value) {
        ++transactions;
        bool command_write = write && port == PL_PORT_RX && address == PL_RX_CONTROL;
        if (reset_port >= 0 && resets == 0 && command_write && (value & PL_COMMAND_MASK) == reset_after_command
            && reset_at == 0)
            reset_at = reset_address != 0 ? UINT64_MAX : transactions + reset_delay;
        if (reset_at == UINT64_MAX && resets == 0 && port == PL_PORT_RX && address == reset_address)
            reset_at = transactions;
        if (reset_at != 0 && transactions == reset_at && resets == 0) pulse_core_reset(reset_port);
        if (apb_reset_after_command != 0 && command_write && (value & PL_COMMAND_MASK) == apb_reset_after_command)
            apb_reset_armed = true;
        if (drop_pattern_writes && write && port == PL_PORT_TX && address == PL_TX_PATTERN) return 0;
        bool rx = port == PL_PORT_RX;
        (rx ? top.rx_psel : top.tx_psel) = 1;
        (rx ? top.rx_penable : top.tx_penable) = 0;
        (rx ? top.rx_pwrite : top.tx_pwrite) = write;
        (rx ? top.rx_paddr : top.tx_paddr) = address;
        (rx ? top.rx_pwdata : top.tx_pwdata) = value;
        run_to_pclk_rise();
        (rx ? top.rx_penable : top.tx_penable) = 1;
        top.eval();
        uint32_t data = rx ? top.rx_prdata : top.tx_prdata;
        run_to_pclk_rise();
        (rx ? top.rx_psel : top.tx_psel) = 0;
        (rx ? top.rx_penable : top.tx_penable) = 0;
        (rx ? top.rx_pwrite : top.tx_pwrite) = 0;
        top.eval();
        if (command_write && (value & PL_COMMAND_MASK) == PL_COMMAND_SNAPSHOT) snapshot_write_ps = time_ps;
        if (apb_reset_armed && apb_resets == 0 && port == apb_reset_access_port && write == apb_reset_access_write
            && address == apb_reset_access_address)
            pulse_apb_reset();
        return data;
    }

    void reset() {
        top.tx_reset_n = top.rx_reset_n = 1;
        top.tx_presetn = top.rx_presetn = 1;
        for (int i = 0; i < 20; ++i) step();
        top.tx_reset_n = top.rx_reset_n = 0;
        top.tx_presetn = top.rx_presetn = 0;
        for (int i = 0; i < 40; ++i) step();
        top.tx_presetn = top.rx_presetn = 1;
        top.tx_reset_n = top.rx_reset_n = 1;
        for (int i = 0; i < 200; ++i) step();
    }
};

uint32_t bus_read(void *context, int port, uint32_t address) {
    return static_cast<Bench *>(context)->access(port, false, address, 0);
}

void bus_write(void *context, int port, uint32_t address, uint32_t value) {
    static_cast<Bench *>(context)->access(port, true, address, value);
}

int failures = 0;
int cases = 0;

bool is_phase(uint32_t command) {
    return command == PL_COMMAND_SWEEP || command == PL_COMMAND_SLIP_SEARCH || command == PL_COMMAND_CHECK;
}

// sweeps, slip searches and checks whose window or time-outs differ from the configuration
int phases_off_config(const Bench &bench, const pl_config &config) {
    int off = 0;
    for (const auto &command : bench.taken) {
        if (is_phase(command.command)
            && (command.window != config.window || command.sweep_timeout != config.sweep_timeout
                || command.slip_timeout != config.slip_timeout))
            ++off;
    }
    return off;
}

int count_taken(const Bench &bench, uint32_t command, size_t from = 0) {
    int count = 0;
    for (size_t i = from; i < bench.taken.size(); ++i)
        if (bench.taken[i].command == command) ++count;
    return count;
}

uint64_t last_taken_clock(const Bench &bench, uint32_t command) {
    for (size_t i = bench.taken.size(); i > 0; --i)
        if (bench.taken[i - 1].command == command) return bench.taken[i - 1].clock;
    return 0;
}

void report(const std::string &name, bool ok, const std::string &detail) {
    ++cases;
    if (!ok) ++failures;
    std::printf("case %s %s: %s\n", name.c_str(), ok ? "passed" : "failed", detail.c_str());
}

// every live bit of the RX traffic carries the same word as bit 0's live neighbour
int misaligned_words(Bench &bench, uint16_t live) {
    int bad = 0;
    for (int k = 0; k < 200; ++k) bench.step();
    for (int word = 0; word < 20; ++word) {
        for (int i = 0; i < 8; ++i) bench.step();
        int first = -1;
        for (int lane = 0; lane < 16; ++lane) {
            if (!(live & (1u << lane))) continue;
            uint32_t value = (bench.top.rx_traffic[lane / 2] >> (16 * (lane % 2))) & 0xFFFF;
            if (first < 0) first = value & 0x0FFF;
            if (value != ((uint32_t(lane) << 12) | uint32_t(first))) ++bad;
        }
    }
    return bad;
}

void drive_traffic(Bench &bench, uint32_t count) {
    for (int lane = 0; lane < 16; ++lane) {
        uint32_t value = (uint32_t(lane) << 12) | (count & 0x0FFF);
        uint32_t &slot = bench.top.tx_traffic[lane / 2];
        slot = (slot & ~(0xFFFFu << (16 * (lane % 2)))) | (value << (16 * (lane % 2)));
    }
}

// traffic from a count that the TX logic clock advances; words whose bits differ from bit 0's count
int traffic_misaligned(Bench &bench) {
    uint32_t count = 0;
    bool last_clock = bench.top.tx_logic_clock;
    int bad = 0;
    for (int k = 0; k < 400 + 8 * 20; ++k) {
        bench.step();
        if (bench.top.tx_logic_clock && !last_clock) drive_traffic(bench, ++count);
        last_clock = bench.top.tx_logic_clock;
        if (k >= 400 && (k - 400) % 8 == 7) {
            int first = -1;
            for (int lane = 0; lane < 16; ++lane) {
                uint32_t value = (bench.top.rx_traffic[lane / 2] >> (16 * (lane % 2))) & 0xFFFF;
                if (first < 0) first = value & 0x0FFF;
                if (value != ((uint32_t(lane) << 12) | uint32_t(first))) ++bad;
            }
        }
    }
    return bad;
}

uint64_t codes(int first, int last) {
    uint64_t map = 0;
    for (int code = first; code <= last; ++code) map |= uint64_t(1) << code;
    return map;
}

void set_eyes(Bench &bench, uint64_t map) {
    for (auto &codes_of_line : bench.pass_codes) codes_of_line = map;
}

uint32_t repair_read(Bench &bench, int port) {
    return bus_read(&bench, port, port == PL_PORT_RX ? PL_RX_REPAIR : PL_TX_REPAIR) & PL_REPAIR_MASK;
}

}  // namespace

int main(int argc, char **argv) {
    Verilated::commandArgs(argc, argv);
    unsigned seed = 11;
    std::srand(seed);

    pl_config config;
    pl_default_config(&config);
    config.window = 16;

    // healthy link with skew at several start phases
    uint32_t healthy_clocks = 0;
    for (int trial = 0; trial < 4; ++trial) {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.offset = trial * 5;
        for (int lane = 0; lane < int(PL_PHYSICAL_BITS); ++lane) bench.skew[lane] = std::rand() % 16;
        bench.reset();
        pl_result result;
        pl_status status = pl_train(&bus, &config, &result);
        // traffic: a count that the tx logic clock advances
        uint32_t count = 0;
        bool last_clock = bench.top.tx_logic_clock;
        int bad = 0;
        for (int k = 0; k < 400; ++k) {
            bench.step();
            if (bench.top.tx_logic_clock && !last_clock) drive_traffic(bench, ++count);
            last_clock = bench.top.tx_logic_clock;
        }
        bad = 0;
        for (int word = 0; word < 20; ++word) {
            for (int i = 0; i < 8; ++i) {
                bench.step();
                if (bench.top.tx_logic_clock && !last_clock) drive_traffic(bench, ++count);
                last_clock = bench.top.tx_logic_clock;
            }
            int first = -1;
            for (int lane = 0; lane < 16; ++lane) {
                uint32_t value = (bench.top.rx_traffic[lane / 2] >> (16 * (lane % 2))) & 0xFFFF;
                if (first < 0) first = value & 0x0FFF;
                if (value != ((uint32_t(lane) << 12) | uint32_t(first))) ++bad;
            }
        }
        char detail[200];
        std::snprintf(detail, sizeof detail, "%s, code %u, %u training clocks, %d misaligned words",
                      pl_status_name(status), result.code, result.training_clocks, bad);
        healthy_clocks = result.training_clocks;
        report("firmware_healthy_" + std::to_string(trial),
               status == PL_OK && result.dead_mask == 0 && result.code == 31 && result.estimated
                   && result.training_clocks > 2000 && bad == 0,
               detail);
    }

    // the default window: the training time against the limit of 50,000 word clocks
    {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.offset = 7;
        for (int lane = 0; lane < int(PL_PHYSICAL_BITS); ++lane) bench.skew[lane] = lane % 16;
        bench.reset();
        pl_config defaults;
        pl_default_config(&defaults);
        pl_result result;
        pl_status status = pl_train(&bus, &defaults, &result);
        std::printf("training_clocks = %u\n", result.training_clocks);
        char detail[200];
        std::snprintf(detail, sizeof detail, "%s, %u word clocks, %llu APB transactions",
                      pl_status_name(status), result.training_clocks,
                      static_cast<unsigned long long>(bench.transactions));
        report("firmware_default_window", status == PL_OK && result.training_clocks < 18614, detail);
    }

    // a bit stuck low is flagged dead and repaired from the one sweep
    {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.offset = 3;
        bench.stuck_low = 1u << 5;
        bench.reset();
        pl_result result;
        pl_status status = pl_train(&bus, &config, &result);
        int bad = traffic_misaligned(bench);
        char detail[200];
        std::snprintf(detail, sizeof detail, "%s, dead %05x, repair %u, %u sweeps, %d misaligned words",
                      pl_status_name(status), result.dead_mask, result.repair, result.attempts, bad);
        report("firmware_dead_bit_left_out",
               status == PL_OK_REPAIRED && result.dead_mask == 0x20 && result.repair == 5
                   && result.live_mask == PL_LIVE_MASK && result.attempts == 1 && bad == 0,
               detail);

        // the count runs from the sweep to the end of the check, and the repair adds no sweep
        uint32_t sweep = 64u * (1u + 16u + config.window);
        std::snprintf(detail, sizeof detail, "%u training clocks, one sweep %u, a training without repair %u",
                      result.training_clocks, sweep, healthy_clocks);
        report("training_time_with_dead_bit",
               result.training_clocks >= sweep && result.training_clocks < healthy_clocks + 200, detail);
    }

    // one bit 40 UI late: the slip search takes the alias 64 UI away, and the check finds it
    {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.offset = 4;
        for (int lane = 0; lane < int(PL_PHYSICAL_BITS); ++lane) bench.skew[lane] = 3;
        bench.skew[9] = 43;
        bench.reset();
        pl_result result;
        pl_status status = pl_train(&bus, &config, &result);
        char detail[200];
        std::snprintf(detail, sizeof detail, "%s, skewed bits %04x, status %08x", pl_status_name(status),
                      result.skew_mask, result.status);
        report("firmware_bit_40_ui_late", status == PL_ERROR_SKEW && result.skew_mask == (1u << 9), detail);
    }

    // bits 32 UI apart never qualify, and the slip search ends on SPREAD
    {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.offset = 11;
        for (int lane = 0; lane < int(PL_PHYSICAL_BITS); ++lane) bench.skew[lane] = (lane % 2) * 32;
        bench.reset();
        pl_config short_search = config;
        short_search.slip_timeout = 300;
        pl_result result;
        pl_status status = pl_train(&bus, &short_search, &result);
        char detail[200];
        std::snprintf(detail, sizeof detail, "%s, status %08x, dead %04x", pl_status_name(status), result.status,
                      result.dead_mask);
        report("firmware_spread_32_ui", status == PL_ERROR_SPREAD && result.dead_mask == 0, detail);
    }

    // a core reset of either die during training: RESET is seen and the training starts again
    for (int port : {PL_PORT_RX, PL_PORT_TX}) {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.offset = 2;
        for (int lane = 0; lane < int(PL_PHYSICAL_BITS); ++lane) bench.skew[lane] = (3 * lane) % 16;
        bench.reset_port = port;
        bench.reset_after_command = port == PL_PORT_RX ? PL_COMMAND_SWEEP : PL_COMMAND_CHECK;
        bench.reset_delay = port == PL_PORT_RX ? 40 : 2;
        bench.reset();
        pl_result result;
        pl_status status = pl_train(&bus, &config, &result);
        int bad = traffic_misaligned(bench);
        char detail[200];
        std::snprintf(detail, sizeof detail, "%s, %d resets, %u trainings, %d misaligned words",
                      pl_status_name(status), bench.resets, result.trainings, bad);
        report(port == PL_PORT_RX ? "firmware_rx_core_reset_during_sweep" : "firmware_tx_core_reset_during_check",
               status == PL_OK && bench.resets == 1 && result.trainings == 2 && bad == 0, detail);
    }

    // a reset of the RX APB side alone between two commands of a training: every
    // later command carries the configured fields and not the register defaults
    pl_config configured = config;
    configured.sweep_timeout = 30000;
    configured.slip_timeout = 400;
    configured.watchdog_limit = 3000;
    {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.offset = 3;
        bench.stuck_low = 1u << 5;
        bench.apb_reset_after_command = PL_COMMAND_SWEEP;
        bench.apb_reset_access_port = PL_PORT_RX;
        bench.apb_reset_access_address = PL_RX_DEAD;
        bench.reset();
        pl_result result;
        pl_status status = pl_train(&bus, &configured, &result);
        uint32_t window = bus_read(&bench, PL_PORT_RX, PL_RX_WINDOW);
        uint32_t watchdog = bus_read(&bench, PL_PORT_RX, PL_RX_WATCHDOG_LIMIT);
        int sweeps = count_taken(bench, PL_COMMAND_SWEEP);
        int off = phases_off_config(bench, configured);
        uint32_t sweep = 64u * (1u + 16u + configured.window);
        char detail[300];
        std::snprintf(detail, sizeof detail,
                      "%s, %d APB resets, %d sweeps, %d phase commands off the configuration, window %u, "
                      "watchdog limit %u, %u training clocks against one sweep of %u",
                      pl_status_name(status), bench.apb_resets, sweeps, off, window, watchdog,
                      result.training_clocks, sweep);
        uint32_t repair = bus_read(&bench, PL_PORT_RX, PL_RX_REPAIR) & PL_REPAIR_MASK;
        int repairs_off = 0;
        for (const auto &command : bench.taken)
            if (command.command != PL_COMMAND_SWEEP && is_phase(command.command) && command.repair != 5) ++repairs_off;
        report("firmware_rx_apb_reset_between_sweeps",
               status == PL_OK_REPAIRED && bench.apb_resets == 1 && result.dead_mask == 0x20 && sweeps == 1
                   && off == 0 && window == configured.window && watchdog == configured.watchdog_limit
                   && repair == 5 && repairs_off == 0
                   && result.training_clocks >= sweep && result.training_clocks < 2 * sweep,
               detail);
    }

    // the same between the slip search and the check, with physical bit 15 left out of
    // the live mask and 40 UI late: the shift takes it out of the check
    {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.offset = 4;
        for (int lane = 0; lane < int(PL_PHYSICAL_BITS); ++lane) bench.skew[lane] = 3;
        bench.skew[15] = 43;
        bench.apb_reset_after_command = PL_COMMAND_SLIP_SEARCH;
        bench.apb_reset_access_port = PL_PORT_TX;
        bench.apb_reset_access_write = true;
        bench.apb_reset_access_address = PL_TX_PATTERN;
        bench.reset();
        pl_config partial = configured;
        partial.live_mask = PL_LIVE_MASK & ~(1u << 15);
        pl_result result;
        pl_status status = pl_train(&bus, &partial, &result);
        uint32_t check_live = 0;
        for (const auto &command : bench.taken)
            if (command.command == PL_COMMAND_CHECK) check_live = command.live;
        int off = phases_off_config(bench, partial);
        uint32_t watchdog = bus_read(&bench, PL_PORT_RX, PL_RX_WATCHDOG_LIMIT);
        char detail[300];
        std::snprintf(detail, sizeof detail,
                      "%s, %d APB resets, check on live %04x, skewed bits %04x, %d phase commands off the "
                      "configuration, watchdog limit %u",
                      pl_status_name(status), bench.apb_resets, check_live, result.skew_mask, off, watchdog);
        report("firmware_rx_apb_reset_before_check",
               status == PL_OK_REPAIRED && result.repair == 15 && bench.apb_resets == 1 && check_live == 0xFFFF
                   && result.skew_mask == 0 && off == 0 && watchdog == partial.watchdog_limit,
               detail);
    }

    // error read-out on PRBS7 after training: bit 5 held low from a known clock
    // counts an error every clock up to the snapshot and the other bits none, and
    // the read-out's clear restarts the count for the next one
    pl_config prbs = config;
    prbs.leave_pattern_prbs7 = 1;
    {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.offset = 6;
        for (int lane = 0; lane < int(PL_PHYSICAL_BITS); ++lane) bench.skew[lane] = (5 * lane) % 16;
        bench.reset();
        pl_result result;
        pl_status trained = pl_train(&bus, &prbs, &result);
        for (int i = 0; i < 800; ++i) bench.step();
        bench.stuck_low = 1u << 5;
        uint64_t stuck_clock = bench.logic_clocks;
        for (int i = 0; i < 2400; ++i) bench.step();
        uint32_t first[PL_PHYSICAL_BITS] = {};
        pl_status read_first = pl_read_errors(&bus, prbs.command_polls, first);
        uint64_t first_clocks = last_taken_clock(bench, PL_COMMAND_SNAPSHOT) - stuck_clock;
        uint64_t cleared_clock = last_taken_clock(bench, PL_COMMAND_CLEAR_ERRORS);
        for (int i = 0; i < 800; ++i) bench.step();
        uint32_t second[PL_PHYSICAL_BITS] = {};
        pl_status read_second = pl_read_errors(&bus, prbs.command_polls, second);
        uint64_t second_clocks = last_taken_clock(bench, PL_COMMAND_SNAPSHOT) - cleared_clock;
        int others = 0;
        for (int lane = 0; lane < int(PL_PHYSICAL_BITS); ++lane)
            if (lane != 5) others += (first[lane] != 0) + (second[lane] != 0);
        // the stuck bits reach the counter a few clocks after they enter the deserializer
        auto near = [](uint32_t count, uint64_t clocks) { return count <= clocks && count + 8 >= clocks; };
        char detail[300];
        std::snprintf(detail, sizeof detail,
                      "%s, then %s and %s, bit 5 counted %u in %llu clocks and %u in %llu, %d other counts "
                      "not zero",
                      pl_status_name(trained), pl_status_name(read_first), pl_status_name(read_second), first[5],
                      static_cast<unsigned long long>(first_clocks), second[5],
                      static_cast<unsigned long long>(second_clocks), others);
        report("firmware_error_read_out",
               trained == PL_OK && read_first == PL_OK && read_second == PL_OK && others == 0
                   && near(first[5], first_clocks) && near(second[5], second_clocks) && first_clocks > 200,
               detail);
    }

    // a core reset of the RX die at a read-out, just after the snapshot is written
    // so that the logic drops it, or while the counts are read: either reads as a
    // reset until the next training, not as counts
    for (bool during_read : {false, true}) {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.offset = 6;
        for (int lane = 0; lane < int(PL_PHYSICAL_BITS); ++lane) bench.skew[lane] = (5 * lane) % 16;
        bench.reset();
        pl_result result;
        pl_status trained = pl_train(&bus, &prbs, &result);
        bench.stuck_low = 1u << 5;
        for (int i = 0; i < 2400; ++i) bench.step();
        size_t before = bench.taken.size();
        bench.reset_port = PL_PORT_RX;
        bench.reset_after_command = PL_COMMAND_SNAPSHOT;
        bench.reset_delay = 1;
        bench.reset_address = during_read ? PL_RX_ERRORS(8) : 0;
        uint32_t errors[PL_PHYSICAL_BITS] = {};
        pl_status read = pl_read_errors(&bus, prbs.command_polls, errors);
        long distance = (long(bench.reset_start_ps) - long(bench.snapshot_write_ps)) / 1000;
        int snapshots = count_taken(bench, PL_COMMAND_SNAPSHOT, before);
        pl_status again = pl_read_errors(&bus, prbs.command_polls, errors);
        bench.stuck_low = 0;
        pl_status retrained = pl_train(&bus, &prbs, &result);
        pl_status after = pl_read_errors(&bus, prbs.command_polls, errors);
        char detail[300];
        std::snprintf(detail, sizeof detail,
                      "%s, %d resets, read-out %s with %d snapshots taken, reset %ld ns after the snapshot "
                      "was written, read again %s, trained again %s, read %s",
                      pl_status_name(trained), bench.resets, pl_status_name(read), snapshots, distance,
                      pl_status_name(again), pl_status_name(retrained), pl_status_name(after));
        report(during_read ? "firmware_rx_core_reset_during_error_read" : "firmware_rx_core_reset_at_snapshot",
               trained == PL_OK && bench.resets == 1 && read == PL_ERROR_RX_RESET
                   && snapshots == (during_read ? 1 : 0) && distance >= 0 && (during_read || distance < 32)
                   && again == PL_ERROR_RX_RESET && retrained == PL_OK && after == PL_OK,
               detail);
    }

    // pl_set_pattern compares the pattern in use once nothing is pending
    {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.reset();
        pl_status applied = pl_set_pattern(&bus, PL_PATTERN_ALIGNMENT, 1000);
        uint32_t read = bus_read(&bench, PL_PORT_TX, PL_TX_PATTERN) & PL_PATTERN_MASK;
        bench.drop_pattern_writes = true;
        pl_status dropped = pl_set_pattern(&bus, PL_PATTERN_TRAFFIC, 1000);
        char detail[200];
        std::snprintf(detail, sizeof detail, "%s, pattern read %u, then with the write lost: %s",
                      pl_status_name(applied), read, pl_status_name(dropped));
        report("firmware_pattern_read_back",
               applied == PL_OK && read == PL_PATTERN_ALIGNMENT && dropped == PL_ERROR_BUS, detail);
    }

    // the RX word clock stops during the sweep: the watchdog ends the training
    {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.reset();
        bench.rx_clock_running = false;
        pl_config short_watchdog = config;
        short_watchdog.watchdog_limit = 500;
        pl_result result;
        pl_status status = pl_train(&bus, &short_watchdog, &result);
        char detail[200];
        std::snprintf(detail, sizeof detail, "%s, status %08x", pl_status_name(status), result.status);
        report("firmware_dead_clock", status == PL_ERROR_WATCHDOG, detail);
    }

    // an empty live mask
    {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.reset();
        pl_config none = config;
        none.live_mask = 0;
        pl_result result;
        pl_status status = pl_train(&bus, &none, &result);
        report("firmware_no_live_bit", status == PL_ERROR_NO_LIVE_BIT, pl_status_name(status));
        pl_config bad_window = config;
        bad_window.window = 513;
        status = pl_train(&bus, &bad_window, &result);
        report("firmware_bad_argument", status == PL_ERROR_ARGUMENT, pl_status_name(status));
    }


    // an open line at physical 0, 8, 15 or 16 at the default window: repaired from the one
    // sweep (16 needs none and is flagged dead), within the limit of 50,000 logic clocks
    pl_config defaults;
    pl_default_config(&defaults);
    for (int line : {0, 8, 15, 16}) {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.offset = 5;
        for (int lane = 0; lane < int(PL_PHYSICAL_BITS); ++lane) bench.skew[lane] = (7 * lane) % 16;
        bench.stuck_low = 1u << line;
        bench.reset();
        pl_result result;
        pl_status status = pl_train(&bus, &defaults, &result);
        int bad = traffic_misaligned(bench);
        uint32_t dead = bus_read(&bench, PL_PORT_RX, PL_RX_DEAD) & PL_DEAD_MASK;
        uint32_t expected = line == 16 ? PL_REPAIR_NONE : uint32_t(line);
        char detail[300];
        std::snprintf(detail, sizeof detail, "%s, repair %u (TX %u, RX %u), dead %05x, %u training clocks, "
                      "%d misaligned words",
                      pl_status_name(status), result.repair, repair_read(bench, PL_PORT_TX),
                      repair_read(bench, PL_PORT_RX), dead, result.training_clocks, bad);
        report("firmware_dead_line_" + std::to_string(line),
               status == (line == 16 ? PL_OK_DEAD_BITS : PL_OK_REPAIRED) && result.repair == expected
                   && repair_read(bench, PL_PORT_TX) == expected && repair_read(bench, PL_PORT_RX) == expected
                   && dead == (1u << line) && result.dead_mask == (1u << line) && result.training_clocks < 50000
                   && result.training_clocks > 17000 && bad == 0,
               detail);
    }

    // two open lines: unrepairable, with both flagged dead
    {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.offset = 2;
        bench.stuck_low = (1u << 3) | (1u << 9);
        bench.reset();
        pl_result result;
        pl_status status = pl_train(&bus, &config, &result);
        uint32_t dead = bus_read(&bench, PL_PORT_RX, PL_RX_DEAD) & PL_DEAD_MASK;
        char detail[200];
        std::snprintf(detail, sizeof detail, "%s, DEAD %05x, result dead %05x, repair %u", pl_status_name(status),
                      dead, result.dead_mask, result.repair);
        report("firmware_two_dead_lines",
               status == PL_ERROR_UNREPAIRABLE && dead == 0x208 && result.dead_mask == 0x208
                   && result.repair == PL_REPAIR_NONE && repair_read(bench, PL_PORT_TX) == PL_REPAIR_NONE
                   && repair_read(bench, PL_PORT_RX) == PL_REPAIR_NONE,
               detail);
    }

    // a swapped pair of lines fails the cross-bit check on both bits; with an open line
    // as well, the repair is undone on both dies
    for (bool open : {false, true}) {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.offset = 4;
        bench.source[10] = 11;
        bench.source[11] = 10;
        if (open) bench.stuck_low = 1u << 3;
        bench.reset();
        pl_result result;
        pl_status status = pl_train(&bus, &config, &result);
        uint32_t skewed = open ? 0x600u : 0xC00u;
        char detail[200];
        std::snprintf(detail, sizeof detail, "%s, skewed %04x, repair undone %u, TX %u, RX %u",
                      pl_status_name(status), result.skew_mask, result.repair_undone,
                      repair_read(bench, PL_PORT_TX), repair_read(bench, PL_PORT_RX));
        report(open ? "firmware_swapped_lines_repair_undone" : "firmware_swapped_lines",
               status == PL_ERROR_SKEW && result.skew_mask == skewed && result.repair_undone == (open ? 1u : 0u)
                   && result.repair == PL_REPAIR_NONE && repair_read(bench, PL_PORT_TX) == PL_REPAIR_NONE
                   && repair_read(bench, PL_PORT_RX) == PL_REPAIR_NONE,
               detail);
    }

    // errors in the check's count window after a repair: CHECK_ERRORS, and the repair undone
    {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.offset = 4;
        bench.stuck_low = 1u << 4;
        bench.noise_after_command = PL_COMMAND_CHECK;
        bench.noise_line = 12;
        bench.noise_from = 62;
        bench.noise_to = 90;
        bench.reset();
        pl_result result;
        pl_status status = pl_train(&bus, &config, &result);
        uint32_t rx_status = bus_read(&bench, PL_PORT_RX, PL_RX_STATUS);
        char detail[200];
        std::snprintf(detail, sizeof detail, "%s, status %08x, repair undone %u, TX %u, RX %u",
                      pl_status_name(status), result.status, result.repair_undone, repair_read(bench, PL_PORT_TX),
                      repair_read(bench, PL_PORT_RX));
        report("firmware_check_errors_undo_repair",
               status == PL_ERROR_CHECK_ERRORS && (result.status & PL_STATUS_ERRORS) != 0u
                   && (result.status & PL_STATUS_SKEW) == 0u && result.repair_undone == 1
                   && repair_read(bench, PL_PORT_TX) == PL_REPAIR_NONE
                   && repair_read(bench, PL_PORT_RX) == PL_REPAIR_NONE && (rx_status & PL_STATUS_BUSY) == 0u,
               detail);
    }

    // a retraining of a repaired link starts from no repair: the old line is fine again and
    // another is open, so the new one is repaired
    {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.offset = 6;
        for (int lane = 0; lane < int(PL_PHYSICAL_BITS); ++lane) bench.skew[lane] = (3 * lane) % 16;
        bench.stuck_low = 1u << 5;
        bench.reset();
        pl_result first;
        pl_status trained = pl_train(&bus, &config, &first);
        bench.stuck_low = 1u << 11;
        size_t before = bench.taken.size();
        pl_result second;
        pl_status retrained = pl_train(&bus, &config, &second);
        int bad = traffic_misaligned(bench);
        uint32_t sweep_repair = 0;
        for (size_t i = before; i < bench.taken.size(); ++i)
            if (bench.taken[i].command == PL_COMMAND_SWEEP) sweep_repair = bench.taken[i].repair;
        char detail[300];
        std::snprintf(detail, sizeof detail, "%s with repair %u, then %s with repair %u, sweep repair field %u, "
                      "%d misaligned words",
                      pl_status_name(trained), first.repair, pl_status_name(retrained), second.repair, sweep_repair,
                      bad);
        report("firmware_retrain_repaired_link",
               trained == PL_OK_REPAIRED && first.repair == 5 && retrained == PL_OK_REPAIRED && second.repair == 11
                   && second.dead_mask == (1u << 11) && sweep_repair == PL_REPAIR_NONE && bad == 0
                   && repair_read(bench, PL_PORT_TX) == 11 && repair_read(bench, PL_PORT_RX) == 11,
               detail);
    }

    // eyes that depend on the code: a bit half a UI off empties the AND map; a narrow
    // weak bit; a bit a little narrower than the rest, within and just beyond REPAIR_GAIN
    struct Eye {
        const char *name;
        int line;
        uint64_t others;
        uint64_t own;
        pl_status expected;
        uint32_t repair;
        uint32_t code;
    };
    const Eye eyes[] = {
        {"firmware_repair_half_ui_bit", 5, codes(12, 45), codes(0, 11) | codes(46, 63), PL_OK_REPAIRED, 5, 28},
        {"firmware_repair_narrow_bit", 11, codes(10, 50), codes(25, 34), PL_OK_REPAIRED, 11, 30},
        {"firmware_no_repair_within_gain", 11, codes(10, 50), codes(13, 50), PL_OK, PL_REPAIR_NONE, 31},
        {"firmware_repair_beyond_gain", 11, codes(10, 50), codes(14, 50), PL_OK_REPAIRED, 11, 30},
    };
    for (const Eye &eye : eyes) {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.offset = 3;
        set_eyes(bench, eye.others);
        bench.pass_codes[eye.line] = eye.own;
        bench.reset();
        pl_result result;
        pl_status status = pl_train(&bus, &config, &result);
        int bad = traffic_misaligned(bench);
        int wrong = 0;
        for (int code = 0; code < int(PL_CODES); ++code) {
            bool others = (eye.others >> code) & 1u;
            bool own = (eye.own >> code) & 1u;
            uint32_t expected = !others ? PL_RECORD_MANY : own ? PL_RECORD_ALL_PASS : uint32_t(eye.line);
            if (result.record[code] != expected) ++wrong;
        }
        char detail[300];
        std::snprintf(detail, sizeof detail, "%s, repair %u, code %u, runs %u without and %u with the repair, "
                      "%d record entries wrong, %d misaligned words",
                      pl_status_name(status), result.repair, result.code, result.run_without_repair,
                      result.run_with_repair, wrong, bad);
        report(eye.name, status == eye.expected && result.repair == eye.repair && result.code == eye.code
                             && wrong == 0 && bad == 0 && result.dead_mask == 0,
               detail);
    }

    // pl_choose_code against the sequencer's own choice on the same maps
    {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.reset();
        bus_write(&bench, PL_PORT_TX, PL_TX_PATTERN, PL_PATTERN_PRBS7);
        const uint64_t maps[] = {
            codes(0, 5) | codes(20, 40) | codes(58, 63), codes(0, 20), codes(40, 63), codes(0, 9) | codes(40, 63),
            codes(0, 29) | codes(50, 63), codes(0, 63), 0, codes(30, 30), codes(63, 63), codes(3, 9) | codes(20, 45)};
        int wrong = 0;
        for (uint64_t map : maps) {
            set_eyes(bench, map);
            uint32_t status = PL_STATUS_PENDING;
            for (int poll = 0; poll < 1000 && (status & PL_STATUS_PENDING); ++poll)
                status = bus_read(&bench, PL_PORT_RX, PL_RX_STATUS);
            bus_write(&bench, PL_PORT_RX, PL_RX_LIVE, PL_LOGICAL_MASK);
            bus_write(&bench, PL_PORT_RX, PL_RX_WINDOW, 16);
            bus_write(&bench, PL_PORT_RX, PL_RX_CONTROL, PL_COMMAND_SWEEP);
            status = PL_STATUS_PENDING;
            for (int poll = 0; poll < 200000 && (status & (PL_STATUS_PENDING | PL_STATUS_BUSY)); ++poll)
                status = bus_read(&bench, PL_PORT_RX, PL_RX_STATUS);
            uint32_t pass[PL_CODES];
            uint32_t low = bus_read(&bench, PL_PORT_RX, PL_RX_PASS_MAP_LOW);
            uint32_t high = bus_read(&bench, PL_PORT_RX, PL_RX_PASS_MAP_HIGH);
            for (uint32_t code = 0; code < PL_CODES; ++code)
                pass[code] = ((code < 32 ? low >> code : high >> (code - 32)) & 1u);
            uint32_t code = 0, estimated = 0;
            int empty = pl_choose_code(pass, &code, &estimated);
            uint32_t rtl_code = bus_read(&bench, PL_PORT_RX, PL_RX_CODE) & PL_CODE_MASK;
            bool rtl_failure = (status & PL_STATUS_FAILURE) != 0u;
            bool rtl_estimated = (status & PL_STATUS_ESTIMATED) != 0u;
            bool map_read = (uint64_t(high) << 32 | low) == map;
            bool same = (empty != 0) == rtl_failure
                        && (rtl_failure || (code == rtl_code && (estimated != 0) == rtl_estimated));
            if (!map_read || !same) {
                ++wrong;
                std::printf("map %016llx read %08x%08x: C code %u estimated %u empty %d, RTL code %u status %08x\n",
                            static_cast<unsigned long long>(map), high, low, code, estimated, empty, rtl_code, status);
            }
        }
        report("firmware_choose_code_matches_rtl", wrong == 0,
               std::to_string(wrong) + " of " + std::to_string(sizeof maps / sizeof maps[0]) + " maps differ");
    }

    // re-centring after a drift of the eye, at the default window of 64
    {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.offset = 2;
        set_eyes(bench, codes(20, 49));
        bench.reset();
        pl_result result;
        pl_status trained = pl_train(&bus, &config, &result);
        set_eyes(bench, codes(26, 55));
        pl_recentre_result recentred;
        pl_status status = pl_recentre(&bus, &config, &recentred);
        int bad = traffic_misaligned(bench);
        uint32_t pattern = bus_read(&bench, PL_PORT_TX, PL_TX_PATTERN) & PL_PATTERN_MASK;
        char detail[300];
        std::snprintf(detail, sizeof detail, "%s at code %u, then %s from %u to %u, walls %u to %u, estimated %u, "
                      "%u logic clocks, %d misaligned words",
                      pl_status_name(trained), result.code, pl_status_name(status), recentred.start_code,
                      recentred.code, recentred.left, recentred.right, recentred.estimated, recentred.clocks, bad);
        report("firmware_recentre_drift",
               trained == PL_OK && result.code == 34 && status == PL_OK && recentred.start_code == 34
                   && recentred.code == 40 && recentred.left == 26 && recentred.right == 55 && !recentred.estimated
                   && recentred.clocks < 4000 && recentred.clocks > 2000 && bad == 0 && pattern == PL_PATTERN_TRAFFIC,
               detail);

        // the present code fails: FAILURE and the code stays; then a time-out goes back to the start
        set_eyes(bench, codes(42, 60));
        status = pl_recentre(&bus, &config, &recentred);
        uint32_t applied = (bus_read(&bench, PL_PORT_RX, PL_RX_CODE) >> PL_CODE_APPLIED_SHIFT) & PL_CODE_MASK;
        std::snprintf(detail, sizeof detail, "%s, code %u, applied %u", pl_status_name(status), recentred.code,
                      applied);
        report("firmware_recentre_present_code_fails",
               status == PL_ERROR_RECENTRE_FAILURE && recentred.code == 40 && applied == 40, detail);
        pl_config short_timeout = config;
        short_timeout.recentre_timeout = 600;
        set_eyes(bench, codes(0, 63));
        status = pl_recentre(&bus, &short_timeout, &recentred);
        for (int i = 0; i < 800; ++i) bench.step();
        applied = (bus_read(&bench, PL_PORT_RX, PL_RX_CODE) >> PL_CODE_APPLIED_SHIFT) & PL_CODE_MASK;
        std::snprintf(detail, sizeof detail, "%s, started at %u, applied %u", pl_status_name(status),
                      recentred.start_code, applied);
        report("firmware_recentre_timeout", status == PL_ERROR_RECENTRE_TIMEOUT && applied == recentred.start_code,
               detail);
    }

    // a core reset of either die since the training: the re-centring reports it
    for (int port : {PL_PORT_RX, PL_PORT_TX}) {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.offset = 2;
        bench.reset();
        pl_result result;
        pl_status trained = pl_train(&bus, &config, &result);
        bench.pulse_core_reset(port);
        for (int i = 0; i < 400; ++i) bench.step();
        pl_recentre_result recentred;
        pl_status status = pl_recentre(&bus, &config, &recentred);
        char detail[200];
        std::snprintf(detail, sizeof detail, "%s, then %s", pl_status_name(trained), pl_status_name(status));
        report(port == PL_PORT_RX ? "firmware_recentre_rx_reset" : "firmware_recentre_tx_reset",
               trained == PL_OK && status == PL_ERROR_RESET, detail);
    }

    std::printf("failures = %d\n", failures);
    std::printf("cases = %d\n", cases);
    return 0;
}
