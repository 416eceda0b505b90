#include "link.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "Vrx_top.h"
#include "Vtx_top.h"
#include "random.h"
#include "verilated.h"
#ifdef RANDOM_SYNCHRONISER
#include "Vtx_top__Dpi.h"
#endif

#ifdef RANDOM_SYNCHRONISER
namespace {
Random synchroniser_random(1);
}

// the test synchroniser's draw, one stream for both tops
unsigned int synchroniser_draw()
{
    return unsigned(synchroniser_random.next() >> 32);
}
#endif

namespace {

constexpr int history = 8192;
constexpr double jitter_clip = 6.0;
constexpr size_t edge_keep = 4096;

int prbs7_next(uint8_t &state)
{
    int bit = ((state >> 6) ^ (state >> 5)) & 1;
    state = uint8_t(((state << 1) | bit) & 0x7F);
    return bit;
}

uint8_t traffic_seed(int lane)
{
    return uint8_t(1 + 7 * lane);
}

template <class Model> void apb_inputs(Model &model, bool select, bool enable, bool write, uint32_t address,
                                       uint32_t data)
{
    model.psel = select;
    model.penable = enable;
    model.pwrite = write;
    model.paddr = address & 0xFFF;
    model.pwdata = data;
}

}

Link::Link(const Parameters &parameters, const LinkOptions &link_options)
    : p(parameters), tables(parameters), options(link_options), clock_tables(parameters), long_tables(parameters)
{
    if (std::fabs(p.aperture_centre_ps) + p.aperture_width_ps / 2 > p.ui_ps * 1.5)
        throw std::runtime_error("aperture_centre_ps is too far from the clock edge for the model's look-ahead");
    if (options.fext_shift_ps < 0 || options.fext_shift_ps >= p.ui_ps)
        throw std::runtime_error("the crosstalk shift must lie in [0, ui)");
    if (!(std::fabs(options.clock_skew_ps) <= 1000))
        throw std::runtime_error("the clock skew must lie within 1000 ps either way");

    if (options.clock_set_mv > 0 || options.clock_reset_mv > 0) {
        if (!(options.clock_set_mv > 0 && options.clock_reset_mv > 0))
            throw std::runtime_error("the clock receiver needs both thresholds or neither");
        clock_tables.set = options.clock_set_mv;
        clock_tables.reset = options.clock_reset_mv;
    }
    if ((options.open_lines & ~physical_mask) != 0)
        throw std::runtime_error("an open line lies outside the seventeen physical lines");
    if (options.stuck_bit >= physical_bits)
        throw std::runtime_error("the stuck bit lies outside the seventeen physical lines");
    for (int bit = 0; bit < physical_bits; ++bit)
        source[bit] = bit;
    if (options.swapped[0] >= 0 || options.swapped[1] >= 0) {
        auto [first, second] = options.swapped;
        if (first < 0 || second < 0 || first >= physical_bits || second >= physical_bits || first == second)
            throw std::runtime_error("a swap needs two different physical lines");
        std::swap(source[first], source[second]);
    }
    const LongTrace &trace_option = options.long_trace;
    if (trace_option.bit >= physical_bits)
        throw std::runtime_error("the long trace lies outside the seventeen physical lines");
    if (trace_option.bit >= 0)
        long_tables.lengthen(trace_option.loss, trace_option.delay_ps, trace_option.widening_ps);

    for (int index = 0; index < line_count; ++index) {
        bool longer = index != clock_line && index == line_of_bit(trace_option.bit) && trace_option.bit >= 0;
        lines.emplace_back(index == clock_line ? clock_tables : longer ? long_tables : tables, 0);
    }
    lane_latency_ps = 0.5 * (tables.isolated_latency(1) + tables.isolated_latency(0));
    for (int bit = 0; bit < physical_bits; ++bit)
        latency_ps[bit] = bit == trace_option.bit
                              ? 0.5 * (long_tables.isolated_latency(1) + long_tables.isolated_latency(0))
                              : lane_latency_ps;

#ifdef RANDOM_SYNCHRONISER
    synchroniser_random = Random(options.logic_seed);
#endif
    tx_context = std::make_unique<VerilatedContext>();
    rx_context = std::make_unique<VerilatedContext>();
    tx_context->randSeed(int(options.logic_seed & 0x7FFFFFFF));
    rx_context->randSeed(int((options.logic_seed * 7 + 3) & 0x7FFFFFFF));
    tx = std::make_unique<Vtx_top>(tx_context.get(), "tx_top");
    rx = std::make_unique<Vrx_top>(rx_context.get(), "rx_top");
    data_random = std::make_unique<Random>(options.data_jitter_seed);
    spare_random = std::make_unique<Random>(options.spare_jitter_seed);
    clock_random = std::make_unique<Random>(options.clock_jitter_seed);

    for (auto &bits : sent_bits)
        bits.assign(history, 0);
    for (int lane = 0; lane < lanes; ++lane)
        traffic_state[lane] = traffic_seed(lane);
    for (int bit = 0; bit < physical_bits; ++bit)
        held_state[bit] = uint8_t(0x7F - 3 * bit);

    // resets held at first, released once the word clocks run
    double word = word_bits * p.ui_ps;
    t0 = word;
    tx_reset_release = 5 * word;
    apb_reset_release = 6 * word;
    rx_reset_release = 12 * word;
    tx->reset_n = 0;
    rx->reset_n = 0;
    tx->presetn = 0;
    rx->presetn = 0;
    tx->word_clock = 0;
    rx->word_clock = 0;
    tx->pclk = 0;
    rx->pclk = 0;
    apb_inputs(*tx, false, false, false, 0, 0);
    apb_inputs(*rx, false, false, false, 0, 0);
    tx->eval();
    rx->eval();

    apb[0].half_period = 0.5e6 / options.tx_pclk_mhz;
    apb[1].half_period = 0.5e6 / options.rx_pclk_mhz;
    apb[0].next_edge = apb[0].half_period;
    apb[1].next_edge = apb[1].half_period * 1.37;
    tx_next_edge = word / 2;
    tx_level = true;   // the first event is a falling edge, with an empty word
    divider = options.divider_phase & 3;

    double earliest = std::min(0.0, options.clock_skew_ps);
    for (double skew : options.skew_ps)
        earliest = std::min(earliest, skew);
    double widest = std::fabs(p.clock_duty_error_ps);
    for (double offset : p.tx_edge_offset_ps)
        widest = std::max(widest, std::fabs(offset));
    earliest -= widest;
    earliest -= jitter_clip * options.jitter_rms_ps + 1;
    frontier_offset = earliest;
    launch_frontier = t0 + frontier_offset;
}

Link::~Link()
{
    tx->final();
    rx->final();
}

double Link::jitter(Random &source)
{
    double draw = source.gaussian();
    if (!options.jitter)
        return 0;
    return options.jitter_rms_ps * std::clamp(draw, -jitter_clip, jitter_clip);
}

double Link::next_event_time() const
{
    double next = std::min({tx_next_edge, apb[0].next_edge, apb[1].next_edge});
    for (double release : {tx_reset_release, apb_reset_release, rx_reset_release})
        if (release > time)
            next = std::min(next, release);
    if (!lines[clock_line].edges.empty())
        next = std::min(next, lines[clock_line].edges.front().time);
    if (!samplers.empty())
        next = std::min(next, samplers.top().time);
    return next;
}

void Link::process_lines(double horizon)
{
    for (int index = 0; index < line_count; ++index) {
        Line &line = lines[index];
        line.process(horizon);
        // a dead clock leaves the data edges unconsumed
        if (index != clock_line && line.edges.size() > edge_keep) {
            int bit = index < clock_line ? index : index - 1;
            while (line.edges.size() > edge_keep / 2) {
                base_level[bit] = line.edges.front().level;
                line.edges.pop_front();
            }
        }
    }
}

void Link::step()
{
    double next = next_event_time();
    process_lines(std::min(next + 1900, launch_frontier));
    next = next_event_time();
    if (next < time)
        throw std::logic_error("event time went backwards");
    time = next;

    if (time == tx_reset_release) {
        tx->reset_n = 1;
        tx->eval();
    }
    if (time == apb_reset_release) {
        tx->presetn = 1;
        rx->presetn = 1;
        tx->eval();
        rx->eval();
    }
    if (time == rx_reset_release) {
        rx->reset_n = 1;
        rx->eval();
    }
    if (time == tx_next_edge)
        tx_word_edge();
    if (time == apb[0].next_edge)
        apb_edge(0);
    if (time == apb[1].next_edge)
        apb_edge(1);
    if (!lines[clock_line].edges.empty() && lines[clock_line].edges.front().time == time)
        clock_edge();
    else if (!samplers.empty() && samplers.top().time == time) {
        SamplerEvent event = samplers.top();
        samplers.pop();
        sampler(event);
    }
}

void Link::tx_word_edge()
{
    tx_next_edge += word_bits * p.ui_ps / 2;
    if (!tx_level) {
        tx_level = true;
        tx->word_clock = 1;
        tx->eval();
        if (tx->logic_clock && !tx_logic_level) {
            ++tx_logic_clocks;
            // next traffic word, taken on the following logic clock
            for (int lane = 0; lane < lanes; ++lane) {
                uint32_t bits = 0;
                for (int bit = 0; bit < 16; ++bit)
                    bits |= uint32_t(prbs7_next(traffic_state[lane])) << bit;
                uint32_t &slot = tx->traffic[lane / 2];
                slot = (slot & ~(0xFFFFu << (16 * (lane % 2)))) | (bits << (16 * (lane % 2)));
            }
            tx->eval();
        }
        tx_logic_level = tx->logic_clock;
        return;
    }

    // the serializer takes the word on the falling edge
    uint32_t serializer[5];
    for (int index = 0; index < 5; ++index)
        serializer[index] = tx->serializer_word[index];
    tx_level = false;
    tx->word_clock = 0;
    tx->eval();
    tx_logic_level = tx->logic_clock;
    launch_word(tx_words++, serializer);
}

void Link::launch_word(uint64_t word, const uint32_t *serializer)
{
    for (int bit = 0; bit < word_bits; ++bit) {
        uint64_t index = word * word_bits + bit;
        double nominal = t0 + index * p.ui_ps;
        bool odd = index & 1;

        int pad[physical_bits];
        for (int physical = 0; physical < physical_bits; ++physical) {
            int position = word_bits * physical + bit;
            pad[physical] = (serializer[position / 32] >> (position % 32)) & 1;
            if (options.tx_held_prbs7)
                pad[physical] = prbs7_next(held_state[physical]);
        }
        // the spare draws its jitter from its own stream, so the first sixteen lines keep the
        // draws of the sixteen-line model
        for (int physical = 0; physical < physical_bits; ++physical) {
            int level = pad[source[physical]];
            sent_bits[physical][index % history] = uint8_t(level);
            int previous = last_bit[physical];
            last_bit[physical] = level;
            double moment = nominal + options.skew_ps[physical] +
                            tx_edge_offset(p.tx_edge_offset_ps, index, level) +
                            jitter(physical == spare_bit ? *spare_random : *data_random);
            if (level == previous || (options.open_lines >> source[physical] & 1))
                continue;
            int polarity = level ? 1 : -1;
            int line = line_of_bit(physical);
            lines[line].launch(moment, polarity);
            if (line > 0)
                lines[line - 1].couple(moment + options.fext_shift_ps, polarity);
            if (line + 1 < line_count)
                lines[line + 1].couple(moment + options.fext_shift_ps, polarity);
        }
        model_bits += physical_bits;

        // forwarded clock: the mux tied 1, 0 rises on even bits
        int level = odd ? 0 : 1;
        double moment =
            nominal + options.clock_skew_ps + (odd ? p.clock_duty_error_ps : 0) + jitter(*clock_random);
        if (level != clock_level && !options.dead_clock) {
            int polarity = level ? 1 : -1;
            lines[clock_line].launch(moment, polarity);
            lines[clock_line - 1].couple(moment + options.fext_shift_ps, polarity);
            lines[clock_line + 1].couple(moment + options.fext_shift_ps, polarity);
        }
        clock_level = level;
    }
    launch_frontier = t0 + (word + 1) * word_bits * p.ui_ps + frontier_offset;
}

void Link::apb_edge(int port)
{
    Apb &bus = apb[port];
    bus.next_edge += bus.half_period;
    bus.level = !bus.level;

    auto cycle = [&bus](auto &model) {
        if (!bus.level) {
            model.pclk = 0;
            model.eval();
            return;
        }
        bool complete = bus.phase == 2 && model.pready;
        if (complete) {
            bus.rdata = model.prdata;
            bus.error = model.pslverr;
        }
        model.pclk = 1;
        model.eval();
        if (complete) {
            bus.phase = 0;
            bus.done = true;
            apb_inputs(model, false, false, false, bus.address, 0);
        } else if (bus.phase == 1) {
            bus.phase = 2;
            apb_inputs(model, true, true, bus.write, bus.address, bus.wdata);
        }
        if (bus.phase == 0 && bus.requested) {
            bus.requested = false;
            bus.phase = 1;
            apb_inputs(model, true, false, bus.write, bus.address, bus.wdata);
        }
        model.eval();
    };
    if (port == 0)
        cycle(*tx);
    else
        cycle(*rx);
}

void Link::clock_edge()
{
    Edge edge = lines[clock_line].edges.front();
    lines[clock_line].edges.pop_front();
    int code = rx->delay_code & 63;
    double moment = edge.time + clock_drift_ps + (edge.level ? p.delay_rise_ps[code] : p.delay_fall_ps[code]);
    if (moment < time)
        throw std::runtime_error("a sampler clock edge moved by the drift falls before its clock edge");
    samplers.push({moment, !edge.level});
}

void Link::set_clock_drift(double ps)
{
    if (!(std::fabs(ps) <= p.ui_ps / 2))
        throw std::runtime_error("the clock path drift must lie within half a UI either way");
    clock_drift_ps = ps;
}

int Link::decide(int bit, double instant, bool &aperture)
{
    auto &edges = lines[line_of_bit(bit)].edges;
    double half = p.aperture_width_ps / 2;
    while (!edges.empty() && edges.front().time < instant - 2 * p.ui_ps) {
        base_level[bit] = edges.front().level;
        if (recording)
            recorded_edges[bit].push_back(edges.front().time);
        edges.pop_front();
    }
    int level = base_level[bit];
    aperture = false;
    for (const Edge &edge : edges) {
        if (edge.time > instant + half)
            break;
        if (edge.time <= instant)
            level = edge.level;
        if (std::fabs(edge.time - instant) < half)
            aperture = true;
    }
    return aperture ? 1 - level : level;
}

void Link::sampler(const SamplerEvent &event)
{
    if (event.odd) {
        divider = (divider + 1) % 4;
        if (divider == 0)
            rx_word_edge(true);
        else if (divider == 2)
            rx_word_edge(false);
    }

    double instant = event.time + p.aperture_centre_ps;
    for (int bit = 0; bit < physical_bits; ++bit) {
        bool aperture;
        int value = decide(bit, instant, aperture);
        if (bit == options.stuck_bit)
            value = options.stuck_level;
        decisions[bit] = (decisions[bit] << 1) | uint32_t(value);
        if (recording)
            recorded_decisions[bit].push_back(instant);

        double position = (instant - t0 - options.skew_ps[bit] - latency_ps[bit]) / p.ui_ps;
        int64_t index = int64_t(std::floor(position));
        if (index >= 0 && uint64_t(index) < tx_words * word_bits && uint64_t(index) + history > tx_words * word_bits &&
            value != sent_bits[bit][index % history]) {
            ++word_errors;
            ++model_errors;
        }
    }
}

void Link::rx_word_edge(bool rising)
{
    if (!rising) {
        rx->word_clock = 0;
        rx->eval();
        rx_logic_level = rx->logic_clock;
        return;
    }
    ++rx_word_clocks;
    rx->word_clock = 1;
    rx->eval();

    // the deserializer presents the word after the edge: the eight decisions
    // before this clock_b edge, the oldest as bit 0
    std::array<uint32_t, 5> word{};
    for (int physical = 0; physical < physical_bits; ++physical)
        for (int bit = 0; bit < word_bits; ++bit) {
            uint32_t value = (decisions[physical] >> (word_bits - 1 - bit)) & 1;
            int position = word_bits * physical + bit;
            word[position / 32] |= value << (position % 32);
        }
    for (int index = 0; index < 5; ++index)
        rx->deserializer_word[index] = word[index];
    rx->eval();

    if (rx->logic_clock && !rx_logic_level) {
        ++rx_logic_clocks;
        if (traffic_recording) {
            std::array<uint32_t, 8> received;
            for (int index = 0; index < 8; ++index)
                received[index] = rx->traffic[index];
            traffic_received.push_back(received);
        }
    }
    rx_logic_level = rx->logic_clock;
    trace.push_back({rx_word_clocks, rx_logic_clocks, int(rx->delay_code & 63), word_errors});
    word_errors = 0;
}

uint32_t Link::transaction(int port, bool write, uint32_t address, uint32_t value)
{
    Apb &bus = apb[port];
    bus.requested = true;
    bus.write = write;
    bus.address = address;
    bus.wdata = value;
    bus.done = false;
    double limit = time + 2000 * 2 * bus.half_period;
    while (!bus.done) {
        step();
        if (time > limit)
            throw std::runtime_error(std::string("apb ") + (port ? "rx" : "tx") +
                                     " transaction at address " + std::to_string(address) +
                                     " did not complete in 2000 clocks");
    }
    return bus.rdata;
}

uint32_t Link::read(int port, uint32_t address)
{
    return transaction(port, false, address, 0);
}

void Link::write(int port, uint32_t address, uint32_t value)
{
    if (write_filter && !write_filter(port, address, value))
        return;
    transaction(port, true, address, value);
}

void Link::run_for(double ps)
{
    double end = time + ps;
    while (time < end)
        step();
}

void Link::run_word_clocks(uint64_t count)
{
    uint64_t target = rx_word_clocks + count;
    double limit = time + (count + 64) * word_bits * p.ui_ps * 1.5;
    while (rx_word_clocks < target) {
        step();
        if (time > limit)
            throw std::runtime_error("the rx word clock stopped");
    }
}

int Link::applied_code() const
{
    return rx->delay_code & 63;
}

void Link::start_record()
{
    recording = true;
    for (auto &record : recorded_decisions)
        record.clear();
    for (auto &record : recorded_edges)
        record.clear();
}

void Link::stop_record()
{
    recording = false;
    for (int bit = 0; bit < physical_bits; ++bit)
        for (const Edge &edge : lines[line_of_bit(bit)].edges)
            recorded_edges[bit].push_back(edge.time);
}

void Link::apb_reset(int port, double ps)
{
    if (port != 0 && port != 1)
        throw std::runtime_error("apb reset of port " + std::to_string(port));
    if (apb[port].requested || apb[port].phase != 0)
        throw std::logic_error("apb reset during a transaction");
    auto hold = [this, ps](auto &model) {
        model.presetn = 0;
        model.eval();
        run_for(ps);
        model.presetn = 1;
        model.eval();
    };
    if (port == 0)
        hold(*tx);
    else
        hold(*rx);
}

void Link::start_traffic_record()
{
    traffic_recording = true;
    traffic_received.clear();
}

TrafficCheck Link::check_traffic(uint32_t live_mask, uint64_t skip_clocks) const
{
    TrafficCheck check;
    if (traffic_received.size() < skip_clocks + 64) {
        check.problem = "only " + std::to_string(traffic_received.size()) + " rx logic clocks of traffic";
        return check;
    }
    int common = -1;
    for (int lane = 0; lane < lanes; ++lane) {
        if (!(live_mask >> lane & 1))
            continue;
        uint8_t state = traffic_seed(lane);
        std::array<int, 127> sequence;
        for (int &bit : sequence)
            bit = prbs7_next(state);

        std::vector<int> received;
        for (size_t clock = skip_clocks; clock < traffic_received.size(); ++clock)
            for (int bit = 0; bit < 16; ++bit) {
                int position = 16 * lane + bit;
                received.push_back((traffic_received[clock][position / 32] >> (position % 32)) & 1);
            }
        int best = -1;
        size_t fewest = received.size() + 1;
        for (int offset = 0; offset < 127; ++offset) {
            size_t errors = 0;
            for (size_t index = 0; index < received.size() && errors < fewest; ++index)
                errors += received[index] != sequence[(index + offset) % 127];
            if (errors < fewest) {
                fewest = errors;
                best = offset;
            }
        }
        if (fewest) {
            check.bit_errors = fewest;
            check.problem = "bit " + std::to_string(lane) + " has " + std::to_string(fewest) + " errors in " +
                            std::to_string(received.size()) + " traffic bits";
            return check;
        }
        // skew left over from the slips shows as a different offset
        if (common >= 0 && best != common) {
            int lag = ((best - common) % 127 + 127) % 127;
            check.problem = "bit " + std::to_string(lane) + " is " + std::to_string(lag > 63 ? lag - 127 : lag) +
                            " UI out of line with the earlier bits";
            return check;
        }
        common = best;
        ++check.lanes_compared;
        check.bits_compared += received.size();
    }
    if (!check.lanes_compared) {
        check.problem = "no live bit to compare";
        return check;
    }
    check.passed = true;
    return check;
}

bool random_synchroniser()
{
#ifdef RANDOM_SYNCHRONISER
    return true;
#else
    return false;
#endif
}
