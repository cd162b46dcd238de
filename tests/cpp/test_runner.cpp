// Deck template and ngspice job pool tests
#include <gtest/gtest.h>

#include "support.hpp"

#include <stdlib.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "jiwear/spice.hpp"

namespace {

namespace fs = std::filesystem;
using jiwear::spice::fill_template;
using jiwear::spice::Job;
using jiwear::spice::read_raw;
using jiwear::spice::run_jobs;
using jiwear::spice::transient_count;

using jiwear::testing::failure_of;

TEST(LogCheck, IterationLimitRightAfterAStopConditionPasses) {
  // as SG13G2's PSP models log a run that its stop condition ends
  std::string log = "5 : condition met: stop  when v(a1) >= 1.2 when v(x) > 1.194 when v(x) < 1.206\n"
                    "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n"
                    "binary raw file \"run4.raw\"\n";
  EXPECT_EQ(jiwear::spice::first_log_error(log), "");
}

TEST(LogCheck, IterationLimitWithoutAStopConditionFails) {
  std::string alone = "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n";
  std::cout << "  " << jiwear::spice::first_log_error(alone) << std::endl;
  EXPECT_EQ(jiwear::spice::first_log_error(alone), "doAnalyses: Too many iterations without convergence");

  // a later run of the same deck that fails on its own
  std::string later = "1 : condition met: stop  when v(a) >= 1.8\ndoAnalyses: pause requested\n"
                      "tran simulation interrupted\ndoAnalyses: Too many iterations without convergence\n";
  EXPECT_EQ(jiwear::spice::first_log_error(later), "doAnalyses: Too many iterations without convergence");
  EXPECT_EQ(jiwear::spice::first_log_error("Warning: model not found\n"), "Warning: model not found");
}

TEST(FillTemplate, ReplacesEveryKey) {
  std::string text = fill_template("R{{name}} {{a}} {{b}} 1k\n* {{name}} again\n",
                                   {{"name", "1"}, {"a", "in"}, {"b", "out"}});
  std::cout << "  " << text;
  EXPECT_EQ(text, "R1 in out 1k\n* 1 again\n");
  EXPECT_EQ(fill_template("no keys here", {}), "no keys here");
}

TEST(FillTemplate, KeyWithoutValueThrows) {
  std::string message = failure_of([] { fill_template("{{a}} {{missing}}", {{"a", "1"}}); });
  std::cout << "  " << message << std::endl;
  EXPECT_NE(message.find("missing"), std::string::npos) << message;
}

TEST(FillTemplate, ValueWithoutKeyThrows) {
  std::string message = failure_of([] { fill_template("{{a}}", {{"a", "1"}, {"extra", "2"}}); });
  std::cout << "  " << message << std::endl;
  EXPECT_NE(message.find("extra"), std::string::npos) << message;
}

TEST(FillTemplate, UnclosedBracesThrow) {
  std::string message = failure_of([] { fill_template("{{a}} {{b", {{"a", "1"}, {"b", "2"}}); });
  std::cout << "  " << message << std::endl;
  EXPECT_NE(message.find("{{"), std::string::npos) << message;
}

// Tiny decks without kit models, each in its own folder
class RunnerFolder : public jiwear::testing::FolderTest {
 protected:
  RunnerFolder() : FolderTest("jiwear_runner_") {}
  void SetUp() override {
    FolderTest::SetUp();
    spiceinit = (folder / "spinit").string();
    std::ofstream init(spiceinit);
    init << "* empty ngspice start-up file\n";
  }

  std::string run_folder(const std::string& name) const { return (folder / name).string(); }

  std::string spiceinit;
};

// A divider with the given body lines and transients, writing out.raw
std::string deck(const std::string& title, const std::string& extra, int transients) {
  std::string text = title + "\nV1 in 0 DC 1\nR1 in out 1k\nR2 out 0 2k\n" + extra + ".control\nset filetype=binary\n";
  for (int i = 0; i < transients; ++i) text += "tran 1n " + std::to_string(10 + i) + "n\n";
  return text + "write out.raw v(in) v(out)\nquit\n.endc\n.end\n";
}

void expect_names_deck_and_log(const std::string& message, const std::string& folder) {
  EXPECT_NE(message.find((fs::path(folder) / "deck.sp").string()), std::string::npos) << message;
  EXPECT_NE(message.find((fs::path(folder) / "deck.log").string()), std::string::npos) << message;
}

TEST_F(RunnerFolder, GoodDeckPasses) {
  Job job{run_folder("good"), deck("good divider", "", 1), {"out.raw"}};
  ASSERT_NO_THROW(run_jobs({job}, 1, spiceinit));
  EXPECT_TRUE(fs::exists(folder / "good" / "out.raw"));
  EXPECT_TRUE(fs::exists(folder / "good" / "deck.log"));
  EXPECT_TRUE(fs::exists(folder / "good" / ".spiceinit"));
  std::cout << "  wrote " << fs::file_size(folder / "good" / "out.raw") << " bytes" << std::endl;
}

// A run that a stop condition ends logs a pause and an interrupted analysis, which are no error there
TEST_F(RunnerFolder, RunEndedByItsStopConditionPasses) {
  std::string text = "stopped charge\nV1 in 0 PWL(0 0 1n 1)\nR1 in out 1k\nC1 out 0 1p\n.control\n"
                     "set filetype=binary\nstop when v(out) gt 0.5\ntran 10p 20n\nwrite out.raw v(out)\n"
                     "delete all\ntran 10p 5n\nwrite again.raw v(out)\nquit\n.endc\n.end\n";
  Job job{run_folder("stopped"), text, {"out.raw", "again.raw"}};
  ASSERT_NO_THROW(run_jobs({job}, 1, spiceinit));
  std::string log = jiwear::spice::read_text((folder / "stopped" / "deck.log").string());
  EXPECT_NE(log.find("condition met: stop"), std::string::npos) << log;
  jiwear::spice::Waveform stopped = jiwear::spice::read_raw((folder / "stopped" / "out.raw").string());
  jiwear::spice::Waveform full = jiwear::spice::read_raw((folder / "stopped" / "again.raw").string());
  std::cout << "  stopped at " << stopped.time.back() * 1e9 << " ns, the next run ended at " << full.time.back() * 1e9
            << " ns" << std::endl;
  EXPECT_LT(stopped.time.back(), 5e-9);
  EXPECT_NEAR(full.time.back(), 5e-9, 1e-12);
}

TEST_F(RunnerFolder, SyntaxErrorThrows) {
  Job job{run_folder("syntax"), deck("broken parameter", ".param broken={1+}\n", 1), {"out.raw"}};
  std::string message = failure_of([&] { run_jobs({job}, 1, spiceinit); });
  std::cout << "  " << message << std::endl;
  expect_names_deck_and_log(message, job.folder);
}

TEST_F(RunnerFolder, MissingIncludeThrows) {
  Job job{run_folder("include"), deck("missing include", ".include \"no_such_part.sp\"\n", 1), {"out.raw"}};
  std::string message = failure_of([&] { run_jobs({job}, 1, spiceinit); });
  std::cout << "  " << message << std::endl;
  expect_names_deck_and_log(message, job.folder);
}

TEST_F(RunnerFolder, IgnoredInstanceLineThrows) {
  // ngspice warns that "R3 out" is not a valid resistor line, drops it and simulates the rest
  // keep the title free of words that the log check looks for, so only the dropped line can trip it
  Job job{run_folder("dropped"), deck("dropped resistor", "R3 out\n", 1), {"out.raw"}};
  std::string message = failure_of([&] { run_jobs({job}, 1, spiceinit); });
  std::cout << "  " << message << std::endl;
  EXPECT_NE(message.find("r3 out"), std::string::npos) << message;
  expect_names_deck_and_log(message, job.folder);
}

TEST_F(RunnerFolder, MissingOutputThrows) {
  Job job{run_folder("unwritten"), deck("unwritten output", "", 1), {"out.raw", "never.raw"}};
  std::string message = failure_of([&] { run_jobs({job}, 1, spiceinit); });
  std::cout << "  " << message << std::endl;
  EXPECT_NE(message.find("never.raw"), std::string::npos) << message;
  expect_names_deck_and_log(message, job.folder);
}

TEST_F(RunnerFolder, MissingSpiceinitThrows) {
  Job job{run_folder("noinit"), deck("no start-up file", "", 1), {"out.raw"}};
  std::string message = failure_of([&] { run_jobs({job}, 1, (folder / "absent_spinit").string()); });
  std::cout << "  " << message << std::endl;
}

TEST_F(RunnerFolder, TwoWorkersRunEveryJob) {
  std::vector<Job> jobs;
  for (int i = 0; i < 5; ++i)
    jobs.push_back({run_folder("pool" + std::to_string(i)), deck("pool " + std::to_string(i), "", 1), {"out.raw"}});
  ASSERT_NO_THROW(run_jobs(jobs, 2, spiceinit));
  for (const auto& job : jobs) {
    std::cout << "  " << fs::path(job.folder).filename().string() << ": "
              << (fs::exists(fs::path(job.folder) / "out.raw") ? "written" : "missing") << std::endl;
    EXPECT_TRUE(fs::exists(fs::path(job.folder) / "out.raw")) << job.folder;
  }
}

TEST_F(RunnerFolder, OneBadJobAmongGoodOnesThrows) {
  std::vector<Job> jobs;
  for (int i = 0; i < 4; ++i)
    jobs.push_back({run_folder("mixed" + std::to_string(i)), deck("mixed " + std::to_string(i), "", 1), {"out.raw"}});
  jobs[2].deck = deck("mixed bad", ".param broken={1+}\n", 1);
  std::string message = failure_of([&] { run_jobs(jobs, 2, spiceinit); });
  std::cout << "  " << message << std::endl;
  expect_names_deck_and_log(message, jobs[2].folder);
}

TEST_F(RunnerFolder, TransientCountGrowsByTranLines) {
  long before = transient_count();
  std::vector<Job> jobs;
  jobs.push_back({run_folder("count0"), deck("count one", "", 1), {"out.raw"}});
  jobs.push_back({run_folder("count1"), deck("count two", "", 2), {"out.raw"}});
  jobs.push_back({run_folder("count2"), deck("count three", "", 3), {"out.raw"}});
  ASSERT_NO_THROW(run_jobs(jobs, 2, spiceinit));
  long started = transient_count() - before;
  std::cout << "  " << started << " transients started" << std::endl;
  EXPECT_EQ(started, 6);
}

// The start-up file finds part.sp through a variable, as the SG13G2 .spiceinit finds its OSDI models through $PDK.
// The variable is cleared in the test process, so only a job's environment can supply it.
class RunnerEnvironment : public RunnerFolder {
 protected:
  void SetUp() override {
    RunnerFolder::SetUp();
    ::unsetenv(kVariable);
    parts = (folder / "parts").string();
    fs::create_directories(parts);
    std::ofstream part(fs::path(parts) / "part.sp");
    part << "R3 out 0 2k\n";
    std::ofstream init(spiceinit);
    init << "setcs sourcepath = ( $sourcepath $" << kVariable << " )\n";
  }

  static constexpr const char* kVariable = "JIWEAR_TEST_PARTS";
  std::string parts;
};

TEST_F(RunnerEnvironment, VariableReachesNgspice) {
  // add a value that breaks the command line unless it is quoted
  Job job{run_folder("set"), deck("part through a variable", ".include \"part.sp\"\n", 1), {"out.raw"}};
  job.environment = {{kVariable, parts}, {"JIWEAR_TEST_QUOTED", "it's $HOME; exit 3"}};
  ASSERT_NO_THROW(run_jobs({job}, 1, spiceinit));

  // check that part.sp was read: 1 V over 1k into 2k || 2k
  jiwear::spice::Waveform wave = read_raw((fs::path(job.folder) / "out.raw").string());
  double out = wave.column("v(out)").back();
  std::cout << "  v(out) = " << out << " V" << std::endl;
  EXPECT_NEAR(out, 0.5, 1e-6);
}

TEST_F(RunnerEnvironment, MissingVariableThrows) {
  Job job{run_folder("unset"), deck("part through a variable", ".include \"part.sp\"\n", 1), {"out.raw"}};
  std::string message = failure_of([&] { run_jobs({job}, 1, spiceinit); });
  std::cout << "  " << message << std::endl;
  expect_names_deck_and_log(message, job.folder);
}

TEST_F(RunnerEnvironment, VariableStaysWithItsJob) {
  std::vector<Job> jobs;
  for (int i = 0; i < 2; ++i)
    jobs.push_back({run_folder("own" + std::to_string(i)),
                    deck("part through a variable " + std::to_string(i), ".include \"part.sp\"\n", 1),
                    {"out.raw"}});
  jobs[0].environment = {{kVariable, parts}};
  std::string message = failure_of([&] { run_jobs(jobs, 1, spiceinit); });
  std::cout << "  " << message << std::endl;
  expect_names_deck_and_log(message, jobs[1].folder);
  EXPECT_TRUE(fs::exists(fs::path(jobs[0].folder) / "out.raw"));
}

TEST_F(RunnerEnvironment, BadVariableNameThrowsBeforeAnyRun) {
  std::vector<Job> jobs;
  for (int i = 0; i < 2; ++i)
    jobs.push_back({run_folder("named" + std::to_string(i)), deck("named " + std::to_string(i), "", 1), {"out.raw"}});
  jobs[1].environment = {{"PDK; rm", "ihp-sg13g2"}};
  std::string message = failure_of([&] { run_jobs(jobs, 1, spiceinit); });
  std::cout << "  " << message << std::endl;
  EXPECT_NE(message.find("'PDK; rm'"), std::string::npos) << message;
  EXPECT_NE(message.find(jobs[1].folder), std::string::npos) << message;
  EXPECT_FALSE(fs::exists(jobs[0].folder));
}

}  // namespace
