// Known-answer tests of the band measurement
#include "../tools/bandmeas.hpp"
#include "check.hpp"

#include <cstdio>
#include <functional>
#include <sstream>

static void throws(const std::function<void()> &body, const std::string &name)
{
    throws<bandmeas::Failure>(body, name);
}

// Bands 100 MHz wide whose centres fall 50 MHz a code: 50% overlap everywhere
static std::vector<bandmeas::Band> even_bands(int codes)
{
    std::vector<bandmeas::Band> bands;
    for (int code = 0; code < codes; ++code) {
        double centre = 8.8 - 0.05 * code;
        bands.push_back({centre + 0.05, centre - 0.05});
    }
    return bands;
}

static std::string as_log(const std::vector<bandmeas::Band> &bands)
{
    std::ostringstream out;
    out.precision(10);
    out << "Note: a line that is no figure\n";
    for (size_t code = 0; code < bands.size(); ++code)
        out << "f_c" << code << "_v035_ghz = " << bands[code].top_ghz << "\n"
            << "f_c" << code << "_v085_ghz = " << bands[code].bottom_ghz << "\n";
    return out.str();
}

static bandmeas::Result from_log(const std::string &text)
{
    std::istringstream in(text);
    return bandmeas::measure(bandmeas::read_bands(in, "log"));
}

int main()
{
    {
        auto result = from_log(as_log(even_bands(32)));
        near(result.fmax_ghz, 8.85, 1e-9, "fmax is the top of code 0");
        near(result.fmin_ghz, 8.8 - 0.05 * 31 - 0.05, 1e-9, "fmin is the bottom of code 31");
        near(result.overlap_min_pct, 50, 1e-6, "even bands overlap by half");
        near(result.step_min_mhz, 50, 1e-6, "even bands step by 50 MHz");
    }

    // One narrow pair, placed early and late: the smaller overlap wins in both orders
    for (int place : {3, 27}) {
        auto bands = even_bands(32);
        bands[place + 1].top_ghz -= 0.03;   // code place+1 starts 30 MHz lower
        auto result = from_log(as_log(bands));
        // overlap 20 MHz of a 70 MHz band
        near(result.overlap_min_pct, 100 * 0.02 / 0.07, 1e-6, "narrow pair found at code " + std::to_string(place));
        check(result.overlap_worst_code == place, "worst pair named at code " + std::to_string(place));
    }

    // A gap reads negative, and a code out of order gives a negative step
    {
        auto bands = even_bands(32);
        for (int code = 4; code < 32; ++code) {
            bands[code].top_ghz -= 0.07;
            bands[code].bottom_ghz -= 0.07;
        }
        near(from_log(as_log(bands)).overlap_min_pct, -20, 1e-6, "a 20 MHz gap is -20% of a 100 MHz band");
    }
    {
        auto bands = even_bands(32);
        std::swap(bands[2], bands[3]);
        check(from_log(as_log(bands)).step_min_mhz < 0, "a swapped pair of codes gives a negative step");
    }

    // Inputs that must fail
    throws([] { bandmeas::read_bands("tests/cases/no_such_file.txt"); }, "missing file fails");
    throws([] {
        auto text = as_log(even_bands(32));
        text.replace(text.find("f_c5_v085_ghz"), 13, "f_c5_v090_ghz");
        from_log(text);
    }, "a code without its 0.85 V point fails");
    throws([] {
        auto text = as_log(even_bands(32));
        text += "f_c3_v035_ghz = 8.7\n";
        from_log(text);
    }, "a code given twice fails");
    throws([] {
        auto text = as_log(even_bands(32));
        text.replace(text.find("f_c2_v035_ghz = ") + 16, 3, "x.7");
        from_log(text);
    }, "a garbled frequency fails");
    throws([] {
        auto text = as_log(even_bands(32));
        text.replace(text.find("f_c6_v035_ghz = ") + 16, 1, "-");
        from_log(text);
    }, "a negative frequency, as of a failed run, fails");
    throws([] { from_log("f_c0_v035_ghz = 8.8\nf_c0_v085_ghz = 8.7\n"); }, "a single code fails");
    throws([] { bandmeas::read_bands("tests/cases/bandmeas_missing_code.txt"); }, "a missing code in a log file fails");
    throws([] { bandmeas::read_bands("tests/cases/bandmeas_no_code31.txt"); }, "a log that stops at code 30 fails");
    throws([] { from_log(as_log(even_bands(31))); }, "31 codes fail");
    throws([] { from_log(as_log(even_bands(33))); }, "a code beyond 31 fails");

    // Every one of the 64 points is needed
    {
        auto full = as_log(even_bands(32));
        int caught = 0;
        for (int code = 0; code < 32; ++code)
            for (const char *point : {"035", "085"}) {
                std::string name = "f_c" + std::to_string(code) + "_v" + point + "_ghz = ";
                auto text = full;
                size_t start = text.find(name);
                text.erase(start, text.find('\n', start) + 1 - start);
                try {
                    from_log(text);
                } catch (const bandmeas::Failure &) {
                    ++caught;
                }
            }
        check(caught == 64, "dropping any single point fails, " + std::to_string(caught) + " of 64");
    }

    std::printf("bandmeas: %d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
