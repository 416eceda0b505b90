#pragma once

#include <string>
#include <vector>

struct Parameters {
    double ui_ps = 0;
    double response_step_ps = 0;
    std::vector<double> edge_rise_mv, edge_fall_mv, fext_rise_mv, fext_fall_mv;
    double bias_step_mv = 0;
    double bias_tau_ps = 0;
    // even rising, even falling, odd rising, odd falling
    std::vector<double> tx_edge_offset_ps;
    double clock_duty_error_ps = 0;
    double rx_set_mv = 0;
    double rx_reset_mv = 0;
    std::vector<double> rx_overdrive_mv, rx_delay_rise_ps, rx_delay_fall_ps;
    std::vector<double> delay_rise_ps, delay_fall_ps;
    double aperture_centre_ps = 0;
    double aperture_width_ps = 0;
    double lane_aggressor_delay_ps = 0;
    std::vector<int> lane_victim_bits, lane_left_bits, lane_right_bits;
};

// the driver-input edge of bit index against its place on the bit grid
inline double tx_edge_offset(const std::vector<double> &offsets, size_t index, int level)
{
    return offsets[2 * (index & 1) + (level ? 0 : 1)];
}

// throws std::runtime_error naming the file, line and field
Parameters read_parameters(const std::string &path);
