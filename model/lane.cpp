#include "lane.h"

#include <algorithm>
#include <stdexcept>

namespace {

struct Launch {
    double time;
    int polarity;
    bool victim;
};

void add_edges(std::vector<Launch> &launches, const std::vector<int> &bits, double delay,
               const std::vector<double> &offsets, double ui, bool victim)
{
    int previous = 0;
    for (size_t index = 0; index < bits.size(); ++index) {
        if (bits[index] != previous)
            launches.push_back({delay + index * ui + tx_edge_offset(offsets, index, bits[index]),
                                bits[index] ? 1 : -1, victim});
        previous = bits[index];
    }
}

}

LaneRun run_lane_pattern(const Parameters &p, double extra_aggressor_delay_ps)
{
    LineTables tables(p);
    Line victim(tables, 0);

    // everything moves by a lead so that early neighbours still land on the grid
    double aggressor_delay = p.lane_aggressor_delay_ps + extra_aggressor_delay_ps;
    double lead = std::max(0.0, -aggressor_delay) + 2 * p.ui_ps;
    std::vector<Launch> launches;
    add_edges(launches, p.lane_victim_bits, lead, p.tx_edge_offset_ps, p.ui_ps, true);
    add_edges(launches, p.lane_left_bits, lead + aggressor_delay, p.tx_edge_offset_ps, p.ui_ps, false);
    add_edges(launches, p.lane_right_bits, lead + aggressor_delay, p.tx_edge_offset_ps, p.ui_ps, false);
    std::stable_sort(launches.begin(), launches.end(),
                     [](const Launch &a, const Launch &b) { return a.time < b.time; });

    for (const Launch &launch : launches) {
        victim.process(launch.time);
        if (launch.victim)
            victim.launch(launch.time, launch.polarity);
        else
            victim.couple(launch.time, launch.polarity);
    }
    double stop = lead + (p.lane_victim_bits.size() + 12) * p.ui_ps +
                  std::max(0.0, aggressor_delay) + tables.own_rise.size() * tables.step;
    victim.process(stop);

    // the eye skips the start-up, as the transistor lane does, and ends with the victim's bits
    LaneRun run;
    double first = 16 * p.ui_ps, last = p.lane_victim_bits.size() * p.ui_ps;
    for (const Edge &edge : victim.edges) {
        Edge shifted{edge.time - lead, edge.level};
        run.edges.push_back(shifted);
        if (shifted.time >= first && shifted.time <= last + p.ui_ps)
            run.measured.push_back(shifted.time);
    }
    if (run.measured.size() < 2)
        throw std::runtime_error("the lane pattern gives " + std::to_string(run.measured.size()) +
                                 " latch-output edges after its start-up, too few for an eye");
    run.eye = eye_width(run.measured, p.ui_ps);
    return run;
}
