#pragma once

#include <string>

#include "options.h"

int command_case(const std::string &name, const Arguments &arguments);
