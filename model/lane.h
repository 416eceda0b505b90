#pragma once

#include <vector>

#include "analysis.h"
#include "line.h"
#include "parameters.h"

// the transistor lane's stimulus on one victim line with its two neighbours
struct LaneRun {
    std::vector<Edge> edges;        // latch output, ps from the start of the victim's bit 0 at the driver input
    std::vector<double> measured;   // the edge times the eye is taken over
    Eye eye;
};

LaneRun run_lane_pattern(const Parameters &parameters, double extra_aggressor_delay_ps);
