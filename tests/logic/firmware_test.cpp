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
    int skew[16] = {};
    uint16_t stuck_low = 0;
    std::deque<int> bits[16];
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
        uint64_t clock;
    };
    std::vector<Taken> taken;
    uint64_t logic_clocks = 0;
    uint64_t snapshot_write_ps = 0;
    bool last_logic_clock = false;
    bool last_strobe = false;

    void set_word(VlWide<4> &word, int lane, uint8_t value) {
        int bit = 8 * lane;
        word[bit / 32] = (word[bit / 32] & ~(0xFFu << (bit % 32))) | (uint32_t(value) << (bit % 32));
    }
    uint8_t get_word(const VlWide<4> &word, int lane) {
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
            for (int lane = 0; lane < 16; ++lane) {
                uint8_t value = get_word(top.serializer_word, lane);
                for (int b = 0; b < 8; ++b) bits[lane].push_back((value >> b) & 1);
                while (bits[lane].size() > 128) bits[lane].pop_front();
            }
        }
        if (!previous_word && word_clock && rx_clock_running) {
            // the deserializer's byte changes after the rising edge
            for (int lane = 0; lane < 16; ++lane) {
                uint8_t value = 0;
                int delay = offset + skew[lane];
                int size = int(bits[lane].size());
                for (int b = 0; b < 8; ++b) {
                    int index = size - 8 - delay + b;
                    if (index >= 0 && index < size && bits[lane][index]) value |= uint8_t(1u << b);
                }
                if (stuck_low & (1u << lane)) value = 0;
                set_word(top.deserializer_word, lane, value);
            }
            top.eval();
        }
        if (top.rx_logic_clock && !last_logic_clock) ++logic_clocks;
        last_logic_clock = top.rx_logic_clock;
        if (top.rx_command_strobe && !last_strobe)
            taken.push_back({top.rx_command, top.rx_command_live, top.rx_command_window,
                             top.rx_command_sweep_timeout, top.rx_command_slip_timeout, logic_clocks});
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
        for (int lane = 0; lane < 16; ++lane) bench.skew[lane] = std::rand() % 16;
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
        for (int lane = 0; lane < 16; ++lane) bench.skew[lane] = lane % 16;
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

    // a bit stuck low fails the sweep, is flagged dead and left out
    {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.offset = 3;
        bench.stuck_low = 1u << 5;
        bench.reset();
        pl_result result;
        pl_status status = pl_train(&bus, &config, &result);
        char detail[200];
        std::snprintf(detail, sizeof detail, "%s, dead %04x, live %04x, %u sweeps", pl_status_name(status),
                      result.dead_mask, result.live_mask, result.attempts);
        report("firmware_dead_bit_left_out",
               status == PL_OK_DEAD_BITS && result.dead_mask == 0x20 && result.live_mask == 0xFFDF
                   && result.attempts == 2,
               detail);

        // the count runs from the first sweep to the end of the check, so it holds both sweeps
        uint32_t sweep = 64u * (1u + 16u + config.window);
        std::snprintf(detail, sizeof detail, "%u training clocks, one sweep %u, a training in one pass %u",
                      result.training_clocks, sweep, healthy_clocks);
        report("training_time_with_dead_bit",
               result.training_clocks >= 2 * sweep && result.training_clocks >= healthy_clocks + sweep
                   && result.training_clocks < 2 * healthy_clocks,
               detail);
    }

    // one bit 40 UI late: the slip search takes the alias 64 UI away, and the check finds it
    {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.offset = 4;
        for (int lane = 0; lane < 16; ++lane) bench.skew[lane] = 3;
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
        for (int lane = 0; lane < 16; ++lane) bench.skew[lane] = (lane % 2) * 32;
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
        for (int lane = 0; lane < 16; ++lane) bench.skew[lane] = (3 * lane) % 16;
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
        report("firmware_rx_apb_reset_between_sweeps",
               status == PL_OK_DEAD_BITS && bench.apb_resets == 1 && result.dead_mask == 0x20 && sweeps == 2
                   && off == 0 && window == configured.window && watchdog == configured.watchdog_limit
                   && result.training_clocks >= 2 * sweep && result.training_clocks < 3 * sweep,
               detail);
    }

    // the same between the slip search and the check, with bit 15 left out and
    // 40 UI late, which a check on the default live mask would find skewed
    {
        Bench bench;
        pl_bus bus = {bus_read, bus_write, &bench};
        bench.offset = 4;
        for (int lane = 0; lane < 16; ++lane) bench.skew[lane] = 3;
        bench.skew[15] = 43;
        bench.apb_reset_after_command = PL_COMMAND_SLIP_SEARCH;
        bench.apb_reset_access_port = PL_PORT_TX;
        bench.apb_reset_access_write = true;
        bench.apb_reset_access_address = PL_TX_PATTERN;
        bench.reset();
        pl_config partial = configured;
        partial.live_mask = 0x7FFF;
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
               status == PL_OK && bench.apb_resets == 1 && check_live == 0x7FFF && result.skew_mask == 0
                   && off == 0 && watchdog == partial.watchdog_limit,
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
        for (int lane = 0; lane < 16; ++lane) bench.skew[lane] = (5 * lane) % 16;
        bench.reset();
        pl_result result;
        pl_status trained = pl_train(&bus, &prbs, &result);
        for (int i = 0; i < 800; ++i) bench.step();
        bench.stuck_low = 1u << 5;
        uint64_t stuck_clock = bench.logic_clocks;
        for (int i = 0; i < 2400; ++i) bench.step();
        uint32_t first[PL_BITS] = {};
        pl_status read_first = pl_read_errors(&bus, prbs.command_polls, first);
        uint64_t first_clocks = last_taken_clock(bench, PL_COMMAND_SNAPSHOT) - stuck_clock;
        uint64_t cleared_clock = last_taken_clock(bench, PL_COMMAND_CLEAR_ERRORS);
        for (int i = 0; i < 800; ++i) bench.step();
        uint32_t second[PL_BITS] = {};
        pl_status read_second = pl_read_errors(&bus, prbs.command_polls, second);
        uint64_t second_clocks = last_taken_clock(bench, PL_COMMAND_SNAPSHOT) - cleared_clock;
        int others = 0;
        for (int lane = 0; lane < 16; ++lane)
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
        for (int lane = 0; lane < 16; ++lane) bench.skew[lane] = (5 * lane) % 16;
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
        uint32_t errors[PL_BITS] = {};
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

    std::printf("failures = %d\n", failures);
    std::printf("cases = %d\n", cases);
    return 0;
}
