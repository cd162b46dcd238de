// Committed arc models and their input digest
#pragma once

#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "jiwear/characterise.hpp"
#include "jiwear/kit.hpp"

namespace jiwear {

// One input of a model. The ngspice entry holds the version line of ngspice -v in place of a SHA-256.
struct DigestEntry {
  std::string input;  // code, kit, limits, models, netlist, header or ngspice
  std::string file;   // relative to the repository root, or under the literal $PDK_ROOT
  std::string sha256;
};

// Files of the characterisation code, relative to the repository root, sorted. The list is closed under the
// jiwear headers that its files include and the private headers beside them (src/arc/runs.hpp).
const std::vector<std::string>& characterisation_code();

std::string sha256_of_text(const std::string& text);
std::string sha256_of_file(const std::string& path);

// Path as stored in a digest: under $PDK_ROOT with that prefix written literally, else relative to root when
// inside it, else absolute.
std::string digest_path(const std::string& path, const std::string& root);

// Files that ngspice reads for one section of a model library, each once: the library, every file that the section
// includes (followed through .include, .inc and .lib FILE SECTION lines), then the spiceinit and every file that
// it loads (osdi, pre_osdi, codemodel, pre_codemodel and source lines). Variables in the spiceinit come from
// environment first, then from the process. A missing file or an unread line is an error.
std::vector<std::string> model_files(const std::string& library, const std::string& section,
                                     const std::string& spiceinit,
                                     const std::map<std::string, std::string>& environment);

// The version line of ngspice -v, for example "ngspice-45 : Circuit level simulation program".
std::string ngspice_version();

struct DigestInputs {
  std::string root;               // repository root
  std::vector<std::string> code;  // relative to root
  std::string kit_file;
  std::string limits_file;
  std::vector<std::string> model_files;
  std::string netlist;
  std::string header;  // kit Liberty file, digested up to its first cell group
  std::string ngspice_version;
};

std::vector<DigestEntry> digest_of(const DigestInputs& inputs);

// Digest of every input of one cell's model at one corner.
std::vector<DigestEntry> model_digest(const Kit& kit, const std::string& kit_file, const CornerConfig& corner,
                                      const std::string& cell);

// One message per changed entry, per entry only in stored and per entry only in current, each naming the model,
// the input and the file.
std::vector<std::string> digest_differences(const std::string& model_path, const std::vector<DigestEntry>& stored,
                                            const std::vector<DigestEntry>& current);

// A digest as a JSON list of input, file and sha256 objects, and back. The reader refuses a garbled list, naming
// the file.
nlohmann::json digest_json(const std::vector<DigestEntry>& digest);
std::vector<DigestEntry> digest_from_json(const nlohmann::json& list, const std::string& file);

// Throws with every message of digest_differences when there is any.
void check_digest(const std::string& model_path, const std::vector<DigestEntry>& stored,
                  const std::vector<DigestEntry>& current);

// char/<kit>/<corner>/<cell>.json under the repository root
std::string committed_model_path(const Kit& kit, const CornerConfig& corner, const std::string& cell);

// Text of a committed model: the generated statement, the SHA-256 of the file's own text, the digest an entry a
// line, then the model with every floating-point number at six significant digits and a table row a line. The same
// arguments give the same bytes.
std::string committed_model_text(const CellResult& result, const std::vector<DigestEntry>& digest,
                                 const std::string& command);

void write_committed_model(const std::string& path, const CellResult& result, const std::vector<DigestEntry>& digest,
                           const std::string& command);

struct CommittedModel {
  CellResult model;
  std::vector<DigestEntry> digest;
  std::string generated;  // the statement of the first line
  std::string command;    // the command that it names
};

// SHA-256 of a committed model's text without its second line, the line that holds it.
std::string committed_self_digest(const std::string& text);

// First line at which two texts differ, with both lines, or none.
std::optional<std::pair<std::size_t, std::string>> first_difference(const std::string& left,
                                                                    const std::string& right);

// Refuses a missing file, a file that is not JSON or was not generated, a text whose SHA-256 differs from the one it
// holds, a missing or garbled digest, a number of more than six significant digits, a missing or misshapen table, a
// model that prints to other bytes than the file's (a duplicated key, or a table that the model does not read) and
// a model whose cell is not its file name. Every message names the file.
CommittedModel read_committed_model(const std::string& path);

// The model of a committed model file, read through read_committed_model. Every command that reads a model goes
// through here.
CellResult read_cell_result(const std::string& path);

// Reads a cell's committed model and refuses it when its digest differs from the current inputs or it holds another
// cell or corner.
CommittedModel read_current_model(const Kit& kit, const std::string& kit_file, const CornerConfig& corner,
                                  const std::string& cell);

}  // namespace jiwear
