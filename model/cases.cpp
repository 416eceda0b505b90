#include "cases.h"

#include <cstdio>
#include <stdexcept>

int command_case(const std::string &name, const Arguments &arguments)
{
    (void)arguments;
    throw std::runtime_error("unknown case " + name);
}
