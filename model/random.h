#pragma once

#include <cmath>
#include <cstdint>

// splitmix64 with Box-Muller, so every platform draws the same numbers from a seed
class Random {
public:
    explicit Random(uint64_t seed) : state(seed) {}

    uint64_t next()
    {
        uint64_t z = (state += 0x9E3779B97F4A7C15ULL);
        z = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ULL;
        z = (z ^ (z >> 27)) * 0x94D049BB133111EBULL;
        return z ^ (z >> 31);
    }

    double uniform() { return (next() >> 11) * (1.0 / 9007199254740992.0); }

    int integer(int low, int high) { return low + int(next() % uint64_t(high - low + 1)); }

    double gaussian()
    {
        if (spare_ready) {
            spare_ready = false;
            return spare;
        }
        double u = 1.0 - uniform(), v = uniform();
        double radius = std::sqrt(-2.0 * std::log(u));
        spare = radius * std::sin(2 * M_PI * v);
        spare_ready = true;
        return radius * std::cos(2 * M_PI * v);
    }

private:
    uint64_t state;
    double spare = 0;
    bool spare_ready = false;
};
