#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <queue>
#include <string>
#include <vector>

#include "line.h"
#include "parameters.h"

class Vtx_top;
class Vrx_top;
class VerilatedContext;

// sixteen logical bits on seventeen physical lines; the spare sits at the bundle's edge beside bit 15
constexpr int lanes = 16;
constexpr int physical_bits = lanes + 1;
constexpr int spare_bit = lanes;
constexpr int line_count = physical_bits + 1;
constexpr int clock_line = 8;
constexpr int word_bits = 8;
constexpr uint32_t logical_mask = 0xFFFF;
constexpr uint32_t physical_mask = 0x1FFFF;
constexpr int repair_none = 31;

// true in the binary built with the test synchroniser
bool random_synchroniser();

inline int line_of_bit(int bit) { return bit < clock_line ? bit : bit + 1; }

// the physical lines that carry the sixteen logical bits under a shift repair
inline uint32_t physical_in_use(int repair)
{
    if (repair < 0 || repair >= spare_bit)
        return logical_mask;
    return physical_mask & ~(1u << repair);
}

// a line routed longer than the rest of the bundle
struct LongTrace {
    int bit = -1;
    double loss = 1;            // amplitude kept, as a fraction
    double delay_ps = 0;
    double widening_ps = 0;     // rms of the low-pass spread of the pulse
};

struct LinkOptions {
    double jitter_rms_ps = 3.0;
    bool jitter = true;
    uint64_t data_jitter_seed = 11;
    uint64_t clock_jitter_seed = 12;
    uint64_t spare_jitter_seed = 13;
    std::array<double, physical_bits> skew_ps{};
    int divider_phase = 0;          // clock_b edge (0 to 3) that starts the /4
    double fext_shift_ps = 0;       // every crosstalk term moved later by this
    double tx_pclk_mhz = 100;
    double rx_pclk_mhz = 77;
    bool dead_clock = false;
    uint32_t open_lines = 0;        // physical lines with no pulse at the tx pad
    int stuck_bit = -1;             // physical deserializer bit held at stuck_level
    int stuck_level = 0;
    std::array<int, 2> swapped{-1, -1};   // two physical lines crossed between the dies
    LongTrace long_trace;
    bool tx_held_prbs7 = false;     // the lines carry PRBS7 whatever tx_top sends
    double clock_skew_ps = 0;       // forwarded clock launched this much after every data bit
    double clock_set_mv = 0;        // clock receiver's own thresholds, 0 keeps the parameter file's
    double clock_reset_mv = 0;
    uint64_t logic_seed = 1;        // Verilator's random seed (test synchroniser)
};

// one point per 250 MHz gearbox clock (one 8-bit deserializer word), with the count of
// 125 MHz word clocks that the logic has seen by then
struct TracePoint {
    uint64_t gearbox_clock;
    uint64_t word_clock;
    int code;
    int errors;
};

struct TrafficCheck {
    bool passed = false;
    std::string problem;
    uint64_t bit_errors = 0;
    int lanes_compared = 0;
    uint64_t bits_compared = 0;
};

class Link {
public:
    Link(const Parameters &parameters, const LinkOptions &options);
    ~Link();

    // apb transactions that run the whole link until they complete
    uint32_t read(int port, uint32_t address);
    void write(int port, uint32_t address, uint32_t value);
    // optional filter on every firmware write, returning false to drop it
    std::function<bool(int port, uint32_t address, uint32_t value)> write_filter;

    void run_for(double ps);
    void run_word_clocks(uint64_t count);
    double now() const { return time; }

    void set_jitter(bool on) { options.jitter = on; }
    // every sampler clock and clock_b edge from the next clock edge on moves this much later
    void set_clock_drift(double ps);

    // presetn of one die held low for this long, with every clock running
    void apb_reset(int port, double ps);

    // bathtub record: decision instants and latch-output edges of every physical line
    void start_record();
    void stop_record();
    std::array<std::vector<double>, physical_bits> recorded_decisions, recorded_edges;

    // traffic record: rx_top's traffic output on every logic clock, checked against the PRBS7 sent
    void start_traffic_record();
    TrafficCheck check_traffic(uint32_t live_mask, uint64_t skip_clocks) const;

    int applied_code() const;
    uint64_t rx_word_clocks = 0, rx_logic_clocks = 0, tx_logic_clocks = 0;
    uint64_t model_bits = 0;
    uint64_t model_errors = 0;
    std::vector<TracePoint> trace;
    double lane_latency_ps;

private:
    struct Apb {
        double half_period = 0, next_edge = 0;
        bool level = false;
        int phase = 0;
        bool requested = false, write = false, done = false;
        uint32_t address = 0, wdata = 0, rdata = 0;
        bool error = false;
    };
    struct SamplerEvent {
        double time;
        bool odd;
        bool operator>(const SamplerEvent &other) const { return time > other.time; }
    };

    void step();
    double next_event_time() const;
    void process_lines(double horizon);
    void tx_word_edge();
    void launch_word(uint64_t word, const uint32_t *serializer);
    void apb_edge(int port);
    void clock_edge();
    void sampler(const SamplerEvent &event);
    int decide(int bit, double instant, bool &aperture);
    void rx_word_edge(bool rising);
    uint32_t transaction(int port, bool write, uint32_t address, uint32_t value);
    double jitter(class Random &source);

    Parameters p;
    LineTables tables;
    LinkOptions options;
    LineTables clock_tables;
    LineTables long_tables;
    std::vector<Line> lines;
    std::array<double, physical_bits> latency_ps{};
    std::unique_ptr<VerilatedContext> tx_context, rx_context;
    std::unique_ptr<Vtx_top> tx;
    std::unique_ptr<Vrx_top> rx;
    std::unique_ptr<class Random> data_random, clock_random, spare_random;

    double time = 0;
    double t0;
    double launch_frontier;
    double frontier_offset = 0;
    double clock_drift_ps = 0;

    // tx
    double tx_next_edge = 0;
    bool tx_level = false;
    uint64_t tx_words = 0;
    bool tx_logic_level = false;
    std::array<std::vector<uint8_t>, physical_bits> sent_bits;   // ring by bit index, as each rx line carries it
    std::array<int, physical_bits> last_bit{};
    std::array<int, physical_bits> source{};   // the tx pad that drives each line
    int clock_level = 0;
    std::array<uint8_t, lanes> traffic_state{};
    std::array<uint8_t, physical_bits> held_state{};
    double tx_reset_release, rx_reset_release, apb_reset_release;

    std::array<Apb, 2> apb;

    // rx
    std::priority_queue<SamplerEvent, std::vector<SamplerEvent>, std::greater<SamplerEvent>> samplers;
    std::array<int, physical_bits> base_level{};
    std::array<uint32_t, physical_bits> decisions{};   // latest decision in bit 0
    int divider = 0;
    bool rx_word_level = false;
    bool rx_logic_level = false;
    int word_errors = 0;

    bool recording = false;
    bool traffic_recording = false;
    std::vector<std::array<uint32_t, 8>> traffic_received;
};
