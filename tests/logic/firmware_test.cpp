// pl_train on both tops over ideal lines: each bit delayed by a common offset
// and its own skew, one bit forced stuck or the RX word clock stopped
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

    uint32_t access(int port, bool write, uint32_t address, uint32_t value) {
        ++transactions;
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
        top.reset_n = 1;
        top.presetn = 1;
        for (int i = 0; i < 20; ++i) step();
        top.reset_n = 0;
        top.presetn = 0;
        for (int i = 0; i < 40; ++i) step();
        top.presetn = 1;
        top.reset_n = 1;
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

}  // namespace

int main(int argc, char **argv) {
    Verilated::commandArgs(argc, argv);
    unsigned seed = 11;
    std::srand(seed);

    pl_config config;
    pl_default_config(&config);
    config.window = 16;

    // healthy link with skew at several start phases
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
