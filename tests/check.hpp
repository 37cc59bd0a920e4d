// Counting checks for the known-answer tests
#pragma once

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>

static int passed = 0, failed = 0;

static void check(bool ok, const std::string &name)
{
    (ok ? passed : failed)++;
    std::printf("%s %s\n", ok ? "ok  " : "FAIL", name.c_str());
}

static void near(double got, double want, double tolerance, const std::string &name)
{
    bool ok = std::fabs(got - want) <= tolerance;
    if (!ok)
        std::printf("     %s: got %.6g, want %.6g\n", name.c_str(), got, want);
    check(ok, name);
}

// Passes when the body throws the given failure type, and only that
template <class Failure>
static void throws(const std::function<void()> &body, const std::string &name)
{
    bool thrown = false;
    try {
        body();
    } catch (const Failure &) {
        thrown = true;
    }
    check(thrown, name);
}
