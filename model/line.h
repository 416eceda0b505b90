#pragma once

#include <cstdint>
#include <deque>
#include <vector>

#include "parameters.h"

// a latch-output edge: the receiver output changes to level at time (ps)
struct Edge {
    double time;
    int level;
};

// samples of one response with the slope to the next, for interpolation
struct Response {
    Response() = default;
    explicit Response(const std::vector<double> &samples);
    std::vector<float> value, slope;
};

// tables shared by every line, taken from one parameter file
class LineTables {
public:
    explicit LineTables(const Parameters &parameters);

    double step, ui;
    std::vector<double> own_rise, own_fall, fext_rise, fext_fall;
    Response own_rise_table, own_fall_table, fext_rise_table, fext_fall_table;
    double bias_weight;
    double bias_delay;
    double bias_decay;       // per sample
    double set, reset;
    std::vector<double> overdrive, delay_rise, delay_fall;

    // the own responses of a longer trace: spread by a Gaussian low-pass of rms widening_ps,
    // which keeps each pulse's area, then scaled by loss and moved later by delay_ps with the bias step
    void lengthen(double loss, double delay_ps, double widening_ps);

    double receiver_delay(double overdrive_mv, int level) const;
    // driver-input edge to latch-output edge of an isolated edge, rising and falling
    double isolated_latency(int level) const;
};

class Line {
public:
    Line(const LineTables &tables, int initial_level);

    // response of an edge of this line (polarity +1 rising, -1 falling) at time ps
    void launch(double time, int polarity);
    // far-end crosstalk from a neighbour's edge
    void couple(double time, int polarity);

    // samples before horizon become final, so no later launch may fall before it
    void process(double horizon);

    std::deque<Edge> edges;
    int level;
    double processed_until() const;
    uint64_t crossings = 0;

private:
    void add(const Response &response, double time);
    void finalize(int64_t until);
    void scan();

    const LineTables &t;
    struct Step {
        int64_t index;
        double weight;
    };
    std::vector<float> buffer;
    std::deque<Step> bias_steps;
    int64_t mask;
    int64_t final_index = 0;   // samples below this hold their whole voltage
    int64_t scan_index = 0;    // next sample to scan
    double bias = 0;
    double previous = 0;
    int64_t look;
};
