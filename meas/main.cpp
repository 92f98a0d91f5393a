// ============================================================================
// main.cpp : helvo_meas entry point
// ============================================================================
#include "helvo_meas.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    const std::vector<std::string> args(argv + 1, argv + argc);
    return helvo::run(args, std::cout, std::cerr);
}
