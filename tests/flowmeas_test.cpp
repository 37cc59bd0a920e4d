// Known-answer tests of the logic flow's report reader
#include "../tools/flowmeas.hpp"
#include "check.hpp"

#include <sstream>

static void throws(const std::function<void()> &body, const std::string &name)
{
    throws<flowmeas::Failure>(body, name);
}

static std::vector<std::string> lines(const std::string &text)
{
    std::istringstream in(text);
    return flowmeas::read_lines(in);
}

static double slack(const std::string &text, const std::string &side)
{
    return flowmeas::worst_slack(lines(text), side, "text");
}

static double derate(const std::string &text)
{
    return flowmeas::derate_pct(flowmeas::read_derate(lines(text), "text"), "text");
}

static int drc(const std::string &text)
{
    return flowmeas::drc_violations(lines(text), "text");
}

static const std::string power_header =
    "Group                    Internal    Switching      Leakage        Total\n"
    "                            Power        Power        Power        Power (Watts)\n"
    "------------------------------------------------------------------------\n";

int main()
{
    // worst slack
    near(slack("worst slack max 7.7662\n", "max"), 7.7662, 1e-9, "setup slack as printed");
    near(slack("worst slack min -0.0312\n", "min"), -0.0312, 1e-9, "negative hold slack keeps its sign");
    throws([] { slack("worst slack max INF\n", "max"); }, "no constrained path (INF) fails");
    throws([] { slack("worst slack min 0.1\n", "max"); }, "a hold line read for setup fails");
    throws([] { slack("", "max"); }, "an empty slack report fails");
    throws([] { slack("worst slack max 1.0\nworst slack max 2.0\n", "max"); }, "two slacks fail");
    throws([] { slack("worst slack max 1.0x\n", "max"); }, "a garbled slack fails");

    // derate read back from write_sdc
    near(derate("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"), 5, 1e-9, "5% early and late");
    near(derate("set_timing_derate -early 0.9000\nset_timing_derate -late 1.0500\n"), 5, 1e-9,
         "the smaller of 10% early and 5% late");
    near(derate("set_timing_derate -early 0.9700\nset_timing_derate -late 1.1000\n"), 3, 1e-9,
         "the smaller of 3% early and 10% late");
    near(derate("set_timing_derate -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n"
                "set_timing_derate -net_delay -late 1.0200\n"),
         2, 1e-9, "a smaller late derate on nets alone");
    throws([] { derate("set_timing_derate -early 0.9500\n"); }, "no late derate fails");
    throws([] { derate("set_timing_derate -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n"); },
           "a late derate on cells alone fails");
    throws([] { derate("set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n"); },
           "early and late swapped fail");
    throws([] { derate("set_timing_derate -early 0.9500\nset_timing_derate -late -clock 1.0500\n"); },
           "a clock-only derate fails");
    throws([] { derate("set_timing_derate -early 0.9500\nset_timing_derate -late 1.05x\n"); }, "a garbled derate fails");
    throws([] { derate("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\nset_timing_derate -late 1.0200\n"); },
           "two late derates of other values fail");
    throws([] { derate(""); }, "an SDC without derates fails");

    // DRC reports
    check(drc("") == 0, "an empty DRC report is clean");
    check(drc("violation type: Short\n\tsrcs: net:a net:b\n\tbbox = (1, 2) - (3, 4) on Layer Metal1\n"
              "violation type: Min Area\n\tsrcs: net:a\n\tbbox = (1, 2) - (3, 4) on Layer Metal2\n") == 2,
          "two violations");
    check(flowmeas::drc_violations(flowmeas::read_lines("tests/cases/flowmeas_drc_10.rpt"), "case") == 10,
          "check_drc's report of two displaced cells holds 10 violations");
    throws([] { drc("violation type: Short\n\tsrcs: net:a net:b\n"); }, "a violation without its bbox fails");
    throws([] { drc("Number of violations = 3\n"); }, "a line of another report fails");

    // antenna counts
    check(flowmeas::antenna_violations(lines("[INFO ANT-0002] Found 3 net violations.\n"
                                             "[INFO ANT-0001] Found 7 pin violations.\n"),
                                       "net", "text") == 3,
          "antenna nets");
    check(flowmeas::antenna_violations(lines("[INFO ANT-0002] Found 3 net violations.\n"
                                             "[INFO ANT-0001] Found 7 pin violations.\n"),
                                       "pin", "text") == 7,
          "antenna pins");
    throws([] { flowmeas::antenna_violations(lines("[INFO DRT-0199] Number of violations = 0.\n"), "net", "text"); },
           "a log without antenna counts fails");
    throws([] {
        flowmeas::antenna_violations(lines("[INFO ANT-0002] Found 0 net violations.\n"
                                           "[INFO ANT-0002] Found 2 net violations.\n"),
                                     "net", "text");
    },
           "two antenna counts fail");

    // unannotated drivers
    check(flowmeas::loaded_unannotated(lines("loaded_unannotated_drivers = 0\n"), "text") == 0, "no unannotated driver");
    check(flowmeas::loaded_unannotated(lines("loaded_unannotated_drivers = 2\nu1/X\nreg_en\n"), "text") == 2,
          "two unannotated drivers, named");
    throws([] { flowmeas::loaded_unannotated(lines("loaded_unannotated_drivers = 2\nu1/X\n"), "text"); },
           "a count that disagrees with the names fails");
    throws([] { flowmeas::loaded_unannotated(lines("Found 0 unannotated drivers.\n"), "text"); },
           "OpenSTA's own report in place of the count fails");

    // power
    auto power = flowmeas::read_power(
        lines(power_header + "Sequential           4.0e-03 1.0e-03 1.0e-06 5.001e-03  50.0%\n"
                             "Total                7.0e-03 3.0e-03 2.0e-06 1.0002e-02 100.0%\n"),
        "text");
    near(power.total_w * 1e3, 10.002, 1e-9, "total power in mW");
    near(power.switching_w, 3e-3, 1e-15, "switching power");
    throws([] { flowmeas::read_power(lines(power_header + "Total 7.0e-03 3.0e-03 2.0e-06 2.0e-02 100.0%\n"), "text"); },
           "a total its parts do not add up to fails");
    throws([] { flowmeas::read_power(lines("Total 7.0e-03 3.0e-03 2.0e-06 1.0002e-02 100.0%\n"), "text"); },
           "a total without the watts header fails");
    throws([] { flowmeas::read_power(lines(power_header + "Total 7.0e-03 3.0e-03 2.0e-06\n"), "text"); },
           "a short total row fails");
    throws([] { flowmeas::read_power(lines(power_header), "text"); }, "no total row fails");

    // a whole run folder, from a routed run of the logic
    auto result = flowmeas::measure("tests/cases/flowmeas/clean");
    near(result.setup_ns, 7.7662, 1e-9, "run: worst setup, at slow");
    near(result.hold_ns, 0.0974, 1e-9, "run: worst hold, at fast");
    check(result.setup_corner == "slow" && result.hold_corner == "fast", "run: corners of the worst slacks");
    near(result.derate_pct, 5, 1e-9, "run: derate");
    check(result.route_violations == 0, "run: no routing violation");
    near(result.power.total_w * 1e3, 9.370369, 1e-6, "run: power");
    throws([] { flowmeas::measure("tests/cases/no_such_folder"); }, "a missing run folder fails");

    std::printf("flowmeas: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
