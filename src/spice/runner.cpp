// Deck filling and the ngspice job pool
#include "jiwear/spice.hpp"

#include <atomic>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <thread>

#include <sys/wait.h>
#include <unistd.h>

namespace fs = std::filesystem;

namespace jiwear::spice {

namespace {
std::atomic<long> transients{0};

std::string shell_quote(const std::string& text) {
  std::string out = "'";
  for (char c : text) {
    if (c == '\'') out += "'\\''";
    else out += c;
  }
  return out + "'";
}

// Assignments that put a job's variables in front of the ngspice command
std::string environment_prefix(const Job& job) {
  static const std::regex variable_name("[A-Za-z_][A-Za-z0-9_]*");
  std::string out;
  for (const auto& [name, value] : job.environment) {
    if (!std::regex_match(name, variable_name))
      throw std::runtime_error("environment name '" + name + "' is not a shell variable name: run folder " +
                               job.folder);
    out += name + "=" + shell_quote(value) + " ";
  }
  return out;
}

}  // namespace

std::string first_log_error(const std::string& log) {
  std::istringstream lines(log);
  std::string line;
  static const std::regex bad(
      R"((^|\s)(error|fatal|warning)\b|doAnalyses|simulation\(s\) aborted|timestep too small|no such vector|ignored|measure .* failed)",
      std::regex::icase);
  bool stop_met = false;
  while (std::getline(lines, line)) {
    // the deck title is echoed and may hold any word
    if (line.rfind("Circuit:", 0) == 0 || line.rfind("Reset re-loads circuit", 0) == 0) continue;

    // A run that a 'stop when' condition ends reports a pause and an interrupted analysis. Those two lines are
    // accepted only right after the condition, so that no other interruption passes.
    if (line.find("condition met: stop") != std::string::npos) {
      stop_met = true;
      continue;
    }
    if (stop_met && line == "doAnalyses: pause requested") continue;

    // With SG13G2's PSP models, loaded through OSDI, a run that its stop condition ends sometimes reports the
    // iteration limit in place of the pause. The condition was met on an accepted time point, which is the last one
    // written, and measure_edge still refuses an output that has not settled.
    if (stop_met && line == "doAnalyses: Too many iterations without convergence") continue;
    if (stop_met && line == "tran simulation interrupted") {
      stop_met = false;
      continue;
    }
    if (std::regex_search(line, bad)) return line;
  }
  return "";
}

std::string read_text(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

void write_text(const std::string& path, const std::string& text) {
  fs::path target(path);
  if (path.empty() || target.filename().empty()) throw std::runtime_error("cannot write '" + path + "': no file name");
  if (fs::is_directory(target)) throw std::runtime_error("cannot write " + path + ": it is a folder");
  std::error_code error;
  if (target.has_parent_path()) fs::create_directories(target.parent_path(), error);
  if (error) throw std::runtime_error("cannot write " + path + ": cannot make its folder (" + error.message() + ")");

  // write beside and rename
  std::string partial = path + ".partial." + std::to_string(::getpid());
  {
    std::ofstream out(partial, std::ios::binary | std::ios::trunc);
    out << text;
    out.close();
    if (!out) {
      fs::remove(partial, error);
      throw std::runtime_error("cannot write " + path);
    }
  }
  fs::rename(partial, target, error);
  if (error) {
    std::string reason = error.message();
    fs::remove(partial, error);
    throw std::runtime_error("cannot write " + path + ": " + reason);
  }
}

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values) {
  std::string out;
  std::map<std::string, bool> used;
  for (const auto& [key, value] : values) used[key] = false;
  std::size_t at = 0;
  while (true) {
    std::size_t open = text.find("{{", at);
    if (open == std::string::npos) {
      out += text.substr(at);
      break;
    }
    std::size_t close = text.find("}}", open);
    if (close == std::string::npos) throw std::runtime_error("unclosed {{ in deck template");
    std::string key = text.substr(open + 2, close - open - 2);
    auto found = values.find(key);
    if (found == values.end()) throw std::runtime_error("deck template key without a value: " + key);
    used[key] = true;
    out += text.substr(at, open - at) + found->second;
    at = close + 2;
  }
  for (const auto& [key, seen] : used)
    if (!seen) throw std::runtime_error("value for a key that the deck template lacks: " + key);
  return out;
}

long transient_count() { return transients.load(); }

void run_jobs(const std::vector<Job>& jobs, int workers, const std::string& spiceinit) {
  if (workers < 1) workers = 1;

  // check every environment before the first run
  std::vector<std::string> prefixes;
  for (const auto& job : jobs) prefixes.push_back(environment_prefix(job));

  std::atomic<std::size_t> next{0};
  std::mutex failure_lock;
  std::string failure;

  auto work = [&]() {
    while (true) {
      std::size_t index = next++;
      if (index >= jobs.size()) return;
      {
        std::lock_guard<std::mutex> guard(failure_lock);
        if (!failure.empty()) return;
      }
      const Job& job = jobs[index];
      try {
        // fresh run folder
        fs::remove_all(job.folder);
        fs::create_directories(job.folder);
        fs::copy_file(spiceinit, fs::path(job.folder) / ".spiceinit");
        fs::path deck = fs::path(job.folder) / "deck.sp";
        fs::path log = fs::path(job.folder) / "deck.log";
        {
          std::ofstream out(deck);
          out << job.deck;
        }

        // count transients
        std::istringstream lines(job.deck);
        std::string line;
        long count = 0;
        while (std::getline(lines, line))
          if (line.rfind("tran ", 0) == 0) ++count;
        transients += count;

        std::string command = "cd " + shell_quote(job.folder) + " && " + prefixes[index] +
                              "ngspice -b deck.sp -o deck.log > /dev/null 2>&1";
        int status = std::system(command.c_str());
        std::string where = "deck " + deck.string() + ", log " + log.string();
        if (status != 0) {
          std::string how = WIFEXITED(status) ? "exited with code " + std::to_string(WEXITSTATUS(status))
                                              : "ended abnormally (status " + std::to_string(status) + ")";
          throw std::runtime_error("ngspice " + how + ": " + where);
        }
        std::string text = read_text(log.string());
        std::string bad = first_log_error(text);
        if (!bad.empty()) throw std::runtime_error("ngspice reported '" + bad + "': " + where);
        for (const auto& output : job.outputs)
          if (!fs::exists(fs::path(job.folder) / output))
            throw std::runtime_error("ngspice wrote no " + output + ": " + where);
      } catch (const std::exception& error) {
        std::lock_guard<std::mutex> guard(failure_lock);
        if (failure.empty()) failure = error.what();
      }
    }
  };

  std::vector<std::thread> pool;
  for (int i = 0; i < workers; ++i) pool.emplace_back(work);
  for (auto& thread : pool) thread.join();
  if (!failure.empty()) throw std::runtime_error(failure);
}

}  // namespace jiwear::spice
