// pl_train on both tops over ideal lines: each bit delayed by a common offset
// and its own skew, one bit forced stuck, the RX word clock stopped or one
// die's core reset during training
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
    // a core reset of one die some transactions after a given RX command
    int reset_port = -1;
    uint32_t reset_after_command = 0;
    uint64_t reset_delay = 40;
    uint64_t reset_at = 0;
    int resets = 0;
    bool drop_pattern_writes = false;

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
    }

    void run_to_pclk_rise() {
        bool before = top.pclk;
        do {
            before = top.pclk;
            step();
        } while (!(top.pclk && !before));
    }

    void pulse_core_reset(int port) {
        (port == PL_PORT_RX ? top.rx_reset_n : top.tx_reset_n) = 0;
        for (int i = 0; i < 12; ++i) step();
        (port == PL_PORT_RX ? top.rx_reset_n : top.tx_reset_n) = 1;
        ++resets;
    }

    uint32_t access(int port, bool write, uint32_t address, uint32_t value) {
        ++transactions;
        if (reset_port >= 0 && resets == 0 && write && port == PL_PORT_RX && address == PL_RX_CONTROL
            && (value & PL_COMMAND_MASK) == reset_after_command && reset_at == 0)
            reset_at = transactions + reset_delay;
        if (reset_at != 0 && transactions == reset_at && resets == 0) pulse_core_reset(reset_port);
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
