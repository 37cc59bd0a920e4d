// Known-answer tests of the detector and pump figures
#include "../tools/benchmeas.hpp"
#include "check.hpp"

#include <cstdio>
#include <functional>
#include <sstream>

static void throws(const std::function<void()> &body, const std::string &name)
{
    throws<benchmeas::Failure>(body, name);
}

static benchmeas::Log log_of(const std::string &text)
{
    std::istringstream in(text);
    return benchmeas::read_log(in, "log");
}

static std::string replaced(std::string text, const std::string &from, const std::string &to)
{
    size_t place = text.find(from);
    if (place == std::string::npos)
        throw std::logic_error("no text " + from);
    return text.replace(place, from.size(), to);
}

// Pump currents of 230 uA both ways, with extra current on one side at one point
static std::string pump_log(int odd_millivolts, double extra_up, double extra_down)
{
    std::ostringstream out;
    out.precision(10);
    out << "supply_idle_ua = 40.2\n";
    for (int millivolts = 350; millivolts <= 850; millivolts += 50) {
        bool odd = millivolts == odd_millivolts;
        std::string tag = benchmeas::pump_tag(millivolts);
        out << "icp_up_ua_v" << tag << " = " << 230 + 0.01 * millivolts / 50 + (odd ? extra_up : 0) << "\n"
            << "icp_dn_ua_v" << tag << " = " << 230 + 0.01 * millivolts / 50 + (odd ? extra_down : 0) << "\n"
            << "mismatch_pct_v" << tag << " = 0\n";
    }
    return out.str();
}

// One cycle of the detector with its edges in ns, as the deck prints them in seconds
struct Edges {
    double up_rise, up_fall, dn_rise, dn_fall, upb_fall, upb_rise, dnb_fall, dnb_rise;

    std::string text(const std::string &name) const
    {
        std::ostringstream out;
        out.precision(12);
        const std::pair<const char *, double> values[] = {
            {"up_rise", up_rise}, {"up_fall", up_fall}, {"dn_rise", dn_rise}, {"dn_fall", dn_fall},
            {"upb_fall", upb_fall}, {"upb_rise", upb_rise}, {"dnb_fall", dnb_fall}, {"dnb_rise", dnb_rise}};
        for (auto [edge, ns] : values)
            out << edge << "_s_" << name << " = " << ns * 1e-9 << "\n";
        return out.str();
    }
};

int main()
{
    // Pump: 1% mismatch at one point, on either side and at either end
    {
        auto result = benchmeas::pump(log_of(pump_log(600, 2.3, 0)));
        // 2.3 uA over a mean of 231.27 uA
        near(result.mismatch_max_pct, 200 * 2.3 / (2 * 230.12 + 2.3), 1e-9, "up above dn by 1%");
        near(result.worst_v, 0.6, 1e-12, "worst point named");
        near(benchmeas::pump(log_of(pump_log(600, 0, 2.3))).mismatch_max_pct, 200 * 2.3 / (2 * 230.12 + 2.3), 1e-9,
             "dn above up counts the same");
        near(benchmeas::pump(log_of(pump_log(350, -4.6, 0))).worst_v, 0.35, 1e-12, "worst at the low end");
        near(benchmeas::pump(log_of(pump_log(850, 0, 4.6))).worst_v, 0.85, 1e-12, "worst at the high end");
        near(result.icp_max_ua, 230.12 + 2.3, 1e-9, "largest current");
        near(result.icp_min_ua, 230.07, 1e-9, "smallest current");
    }

    // The larger of two unequal mismatches, in both orders
    {
        auto text = pump_log(450, 1.0, 0);
        auto first = replaced(text, "icp_dn_ua_v075 = 230.15", "icp_dn_ua_v075 = 233.15");
        auto second = replaced(pump_log(750, 1.0, 0), "icp_dn_ua_v045 = 230.09", "icp_dn_ua_v045 = 233.09");
        near(benchmeas::pump(log_of(first)).worst_v, 0.75, 1e-12, "larger mismatch later wins");
        near(benchmeas::pump(log_of(second)).worst_v, 0.45, 1e-12, "larger mismatch earlier wins");
    }

    // Detector: fb lagging, up rises first; fb leading, dn rises first
    {
        Edges lag{21.00, 21.50, 21.10, 21.52, 21.01, 21.51, 21.12, 21.54};
        Edges lead{21.10, 21.53, 21.00, 21.50, 21.12, 21.56, 20.99, 21.49};
        auto log = log_of(lag.text("lag") + lead.text("lead"));
        auto late = benchmeas::detector(log, "lag");
        auto early = benchmeas::detector(log, "lead");
        near(late.reset_ns, 0.40, 1e-9, "reset pulse from the later rise to the earlier fall, fb lagging");
        near(early.reset_ns, 0.40, 1e-9, "reset pulse from the later rise to the earlier fall, fb leading");
        near(late.up_width_ns, 0.50, 1e-9, "up width, fb lagging");
        near(late.dn_width_ns, 0.42, 1e-9, "dn width, fb lagging");
        near(early.dn_width_ns, 0.50, 1e-9, "dn width, fb leading");
        near(late.skew_up_on_ps, 10, 1e-6, "complement late by 10 ps");
        near(late.skew_dn_off_ps, 20, 1e-6, "complement off late by 20 ps");
        near(early.skew_dn_on_ps, -10, 1e-6, "complement early keeps its sign");
    }

    // Inputs that must fail
    throws([] { benchmeas::read_log("tests/cases/no_such_file.txt"); }, "missing file fails");
    throws([] { benchmeas::pump(log_of(replaced(pump_log(0, 0, 0), "icp_up_ua_v085", "icp_up_ua_v090"))); }, "a pump point missing fails");
    throws([] { benchmeas::pump(log_of(replaced(pump_log(0, 0, 0), "icp_dn_ua_v055 = 230.11", "icp_dn_ua_v055 = 2x0.11"))); },
           "a garbled current fails");
    throws([] { benchmeas::pump(log_of(pump_log(0, 0, 0) + "icp_up_ua_v060 = 231\n")); }, "a current printed twice fails");
    throws([] { benchmeas::pump(log_of(pump_log(600, -230.12, 0))); }, "a dead up switch fails");
    throws([] {
        Edges lag{21.00, 21.50, 21.10, 21.52, 21.01, 21.51, 21.12, 21.54};
        benchmeas::detector(log_of(lag.text("lag")), "lead");
    }, "a missing case fails");
    throws([] {
        Edges lag{-1e9, 21.50, 21.10, 21.52, 21.01, 21.51, 21.12, 21.54};
        benchmeas::detector(log_of(lag.text("lag")), "lag");
    }, "a failed crossing, printed as -1, fails");
    throws([] {
        Edges lag{21.00, 20.90, 21.10, 21.52, 21.01, 21.51, 21.12, 21.54};
        benchmeas::detector(log_of(lag.text("lag")), "lag");
    }, "up falling before it rises fails");

    std::printf("benchmeas: %d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
