#include "spice/runner.h"

#include <sys/resource.h>
#include <sys/wait.h>
#include <fcntl.h>
#include <unistd.h>

#include <atomic>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <set>
#include <sstream>
#include <thread>

#include <fmt/format.h>

#include "common/error.h"
#include "spice/kit.h"

namespace fs = std::filesystem;

namespace arcdelay::spice {

int default_workers() {
  const unsigned n = std::thread::hardware_concurrency();
  return n == 0 ? 1 : static_cast<int>(n);
}

namespace {

// Runs `stdbuf -o0 -e0 ngspice -b deck.sp` in dir, output to dir/ngspice.out (stdout and
// stderr unbuffered into one file, so that error lines stay inside their point's segment).
int run_ngspice(const std::string& ngspice, const std::string& dir, double* cpu) {
  const std::string out = dir + "/ngspice.out";
  pid_t pid = fork();
  if (pid < 0) throw Error("fork failed");
  if (pid == 0) {
    if (chdir(dir.c_str()) != 0) _exit(126);
    int fd = open(out.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (fd < 0) _exit(126);
    dup2(fd, 1);
    dup2(fd, 2);
    close(fd);
    int devnull = open("/dev/null", O_RDONLY);
    if (devnull >= 0) {
      dup2(devnull, 0);
      close(devnull);
    }
    setenv("PDK", "ihp-sg13g2", 1);
    setenv("OMP_NUM_THREADS", "1", 1);
    execlp("stdbuf", "stdbuf", "-o0", "-e0", ngspice.c_str(), "-b", "deck.sp",
           static_cast<char*>(nullptr));
    _exit(127);
  }
  int status = 0;
  struct rusage ru {};
  if (wait4(pid, &status, 0, &ru) < 0) throw Error("wait4 failed for " + dir);
  *cpu = ru.ru_utime.tv_sec + ru.ru_utime.tv_usec * 1e-6 + ru.ru_stime.tv_sec +
         ru.ru_stime.tv_usec * 1e-6;
  if (WIFEXITED(status)) return WEXITSTATUS(status);
  if (WIFSIGNALED(status)) return 128 + WTERMSIG(status);
  return 255;
}

}  // namespace

std::vector<JobResult> run_jobs(const std::vector<Job>& jobs, const RunOptions& opt) {
  const KitPaths kit = kit_paths();
  for (const std::string& tool : {opt.ngspice, std::string("stdbuf")})
    if (std::system(("command -v '" + tool + "' >/dev/null 2>&1").c_str()) != 0)
      throw Error(tool + " is not on PATH: no simulation can run");
  std::set<std::string> ids;
  for (const auto& j : jobs) {
    if (j.id.empty() || j.id.find('/') != std::string::npos)
      throw Error("job id '" + j.id + "' is empty or holds '/'");
    if (!ids.insert(j.id).second) throw Error("job id '" + j.id + "' given twice");
  }
  if (opt.run_root.empty()) throw Error("run_jobs: no run folder given");
  fs::create_directories(opt.run_root);
  const fs::path root = fs::absolute(opt.run_root);
  std::vector<JobResult> results(jobs.size());
  std::atomic<size_t> next{0};
  std::atomic<size_t> done{0}, failed{0}, points_done{0};
  std::mutex mu;
  std::string setup_error;
  const auto t0 = std::chrono::steady_clock::now();
  const bool tty = isatty(2) != 0;
  const int nw = std::max(1, std::min<int>(opt.workers > 0 ? opt.workers : default_workers(),
                                           static_cast<int>(std::max<size_t>(1, jobs.size()))));
  auto worker = [&]() {
    for (;;) {
      const size_t i = next.fetch_add(1);
      if (i >= jobs.size()) return;
      const Job& job = jobs[i];
      JobResult r;
      r.id = job.id;
      r.run_dir = (root / job.id).string();
      try {
        fs::remove_all(r.run_dir);
        fs::create_directories(r.run_dir);
        fs::copy_file(kit.spiceinit, r.run_dir + "/.spiceinit");
        {
          std::ofstream d(r.run_dir + "/deck.sp");
          d << job.deck;
          if (!d) throw Error(r.run_dir + "/deck.sp: write failed");
        }
        r.exit_status = run_ngspice(opt.ngspice, r.run_dir, &r.cpu_seconds);
        std::ifstream in(r.run_dir + "/ngspice.out");
        std::stringstream ss;
        ss << in.rdbuf();
        r.points = parse_output(ss.str(), r.exit_status, job.points, r.run_dir);
      } catch (const std::exception& e) {
        std::lock_guard<std::mutex> g(mu);
        if (setup_error.empty()) setup_error = e.what();
      }
      size_t nf = 0;
      for (const auto& p : r.points)
        if (!p.ok) ++nf;
      results[i] = std::move(r);
      points_done += job.points.size();
      if (nf) ++failed;
      const size_t d = ++done;
      // On a terminal the line is rewritten; in a log, a line at each tenth of the jobs.
      const size_t step = std::max<size_t>(1, jobs.size() / 10);
      if (opt.progress && (tty || d % step == 0 || d == jobs.size())) {
        const double s =
            std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
        std::lock_guard<std::mutex> g(mu);
        std::fprintf(stderr, "%sarcdelay: jobs %zu/%zu done, %zu with failed points, %.1f points/s%s",
                     tty ? "\r" : "", d, jobs.size(), failed.load(),
                     s > 0 ? points_done.load() / s : 0.0, tty ? "   " : "\n");
        if (tty && d == jobs.size()) std::fprintf(stderr, "\n");
        std::fflush(stderr);
      }
    }
  };
  std::vector<std::thread> pool;
  for (int k = 0; k < nw; ++k) pool.emplace_back(worker);
  for (auto& t : pool) t.join();
  if (!setup_error.empty()) throw Error(setup_error);
  return results;
}

}  // namespace arcdelay::spice
